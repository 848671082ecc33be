v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lshift.sym} 0 0 0 0 {name=x_shift[8:0]}
C {lab_pin.sym} -80 -30 0 0 {name=l1 sig_type=std_logic lab=SOFT,H3,L3,H2,L2,H1,L1,A0,STEP}
C {lab_pin.sym} -80 -10 0 0 {name=l2 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -80 10 0 0 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -80 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -30 2 0 {name=l5 sig_type=std_logic lab=D[7:0],STEP_HV}
C {lab_pin.sym} 80 -10 2 0 {name=l6 sig_type=std_logic lab=OUTB[8:0]}
C {nog.sym} 400 0 0 0 {name=x_nog}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=STEP_HV}
C {lab_pin.sym} 320 10 0 0 {name=l8 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 320 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -30 2 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 480 -10 2 0 {name=l11 sig_type=std_logic lab=BN}
C {dffr_hv.sym} 800 0 0 0 {name=x_register[7:0]}
C {lab_pin.sym} 720 -40 0 0 {name=l12 sig_type=std_logic lab=D[7:0]}
C {lab_pin.sym} 720 -20 0 0 {name=l13 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 0 0 0 {name=l14 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 720 20 0 0 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 720 40 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -40 2 0 {name=l17 sig_type=std_logic lab=SOFTQ,Q[6:0]}
C {gate_pair.sym} 1200 0 0 0 {name=x_gate[6:0]}
C {lab_pin.sym} 1120 -80 0 0 {name=l18 sig_type=std_logic lab=Q[6:0]}
C {lab_pin.sym} 1120 -60 0 0 {name=l19 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1120 -40 0 0 {name=l20 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1120 60 0 0 {name=l21 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1120 80 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -80 2 0 {name=l23 sig_type=std_logic lab=GN_H3_B,GN_L3_B,GN_H2_B,GN_L2_B,GN_H1_B,GN_L1_B,GN_A0_LOW}
C {lab_pin.sym} 1280 -60 2 0 {name=l24 sig_type=std_logic lab=GP_H3_B,GP_L3_B,GP_H2_B,GP_L2_B,GP_H1_B,GP_L1_B,A0_SPARE_GP}
C {lab_pin.sym} 1280 -40 2 0 {name=l25 sig_type=std_logic lab=GN_H3_T,GN_L3_T,GN_H2_T,GN_L2_T,GN_H1_T,GN_L1_T,A0_SPARE_GN}
C {lab_pin.sym} 1280 -20 2 0 {name=l26 sig_type=std_logic lab=GP_H3_T,GP_L3_T,GP_H2_T,GP_L2_T,GP_H1_T,GP_L1_T,GP_A0_HIGH}
C {iopin.sym} -300 -580 2 0 {name=p1 lab=STEP sim_pinnumber=1}
C {iopin.sym} -300 -560 2 0 {name=p2 lab=A0 sim_pinnumber=2}
C {iopin.sym} -300 -540 2 0 {name=p3 lab=L1 sim_pinnumber=3}
C {iopin.sym} -300 -520 2 0 {name=p4 lab=H1 sim_pinnumber=4}
C {iopin.sym} -300 -500 2 0 {name=p5 lab=L2 sim_pinnumber=5}
C {iopin.sym} -300 -480 2 0 {name=p6 lab=H2 sim_pinnumber=6}
C {iopin.sym} -300 -460 2 0 {name=p7 lab=L3 sim_pinnumber=7}
C {iopin.sym} -300 -440 2 0 {name=p8 lab=H3 sim_pinnumber=8}
C {iopin.sym} -300 -420 2 0 {name=p9 lab=SOFT sim_pinnumber=9}
C {iopin.sym} -300 -400 2 0 {name=p10 lab=CLR sim_pinnumber=10}
C {iopin.sym} -300 -380 2 0 {name=p11 lab=RUN sim_pinnumber=11}
C {iopin.sym} -300 -360 2 0 {name=p12 lab=GN_A0_LOW sim_pinnumber=12}
C {iopin.sym} -300 -340 2 0 {name=p13 lab=GP_A0_HIGH sim_pinnumber=13}
C {iopin.sym} -300 -320 2 0 {name=p14 lab=GN_L1_B sim_pinnumber=14}
C {iopin.sym} -300 -300 2 0 {name=p15 lab=GP_L1_B sim_pinnumber=15}
C {iopin.sym} -300 -280 2 0 {name=p16 lab=GN_L1_T sim_pinnumber=16}
C {iopin.sym} -300 -260 2 0 {name=p17 lab=GP_L1_T sim_pinnumber=17}
C {iopin.sym} -300 -240 2 0 {name=p18 lab=GN_H1_B sim_pinnumber=18}
C {iopin.sym} -300 -220 2 0 {name=p19 lab=GP_H1_B sim_pinnumber=19}
C {iopin.sym} -300 -200 2 0 {name=p20 lab=GN_H1_T sim_pinnumber=20}
C {iopin.sym} -300 -180 2 0 {name=p21 lab=GP_H1_T sim_pinnumber=21}
C {iopin.sym} -300 -160 2 0 {name=p22 lab=GN_L2_B sim_pinnumber=22}
C {iopin.sym} -300 -140 2 0 {name=p23 lab=GP_L2_B sim_pinnumber=23}
C {iopin.sym} -300 -120 2 0 {name=p24 lab=GN_L2_T sim_pinnumber=24}
C {iopin.sym} -300 -100 2 0 {name=p25 lab=GP_L2_T sim_pinnumber=25}
C {iopin.sym} -300 -80 2 0 {name=p26 lab=GN_H2_B sim_pinnumber=26}
C {iopin.sym} -300 -60 2 0 {name=p27 lab=GP_H2_B sim_pinnumber=27}
C {iopin.sym} -300 -40 2 0 {name=p28 lab=GN_H2_T sim_pinnumber=28}
C {iopin.sym} -300 -20 2 0 {name=p29 lab=GP_H2_T sim_pinnumber=29}
C {iopin.sym} -300 0 2 0 {name=p30 lab=GN_L3_B sim_pinnumber=30}
C {iopin.sym} -300 20 2 0 {name=p31 lab=GP_L3_B sim_pinnumber=31}
C {iopin.sym} -300 40 2 0 {name=p32 lab=GN_L3_T sim_pinnumber=32}
C {iopin.sym} -300 60 2 0 {name=p33 lab=GP_L3_T sim_pinnumber=33}
C {iopin.sym} -300 80 2 0 {name=p34 lab=GN_H3_B sim_pinnumber=34}
C {iopin.sym} -300 100 2 0 {name=p35 lab=GP_H3_B sim_pinnumber=35}
C {iopin.sym} -300 120 2 0 {name=p36 lab=GN_H3_T sim_pinnumber=36}
C {iopin.sym} -300 140 2 0 {name=p37 lab=GP_H3_T sim_pinnumber=37}
C {iopin.sym} -300 160 2 0 {name=p38 lab=SOFTQ sim_pinnumber=38}
C {iopin.sym} -300 180 2 0 {name=p39 lab=VDDL sim_pinnumber=39}
C {iopin.sym} -300 200 2 0 {name=p40 lab=VIN sim_pinnumber=40}
C {iopin.sym} -300 220 2 0 {name=p41 lab=VSS sim_pinnumber=41}

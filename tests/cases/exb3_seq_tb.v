// run with +frames=FILE, the table written by exb_frames.tcl
module exb3_seq_tb;

localparam PERIOD = 100;
localparam STEP_LIMIT = 1000;

reg step = 1'b1;
reg rst_n = 1'b1;
reg [2:0] ratio = 3'd0;
wire a0, l1, h1, l2, h2, l3, h3;

exb3_seq dut (
    .step(step), .rst_n(rst_n), .ratio(ratio),
    .a0(a0), .l1(l1), .h1(h1), .l2(l2), .h2(h2), .l3(l3), .h3(h3)
);

wire [6:0] selects = {a0, l1, h1, l2, h2, l3, h3};

reg [6:0] expected [0:63];
integer length [1:7];
integer failures = 0;
integer steps = 0;
integer playing;
integer shown;
integer k, s, i;

// expected frames
reg [8*1024-1:0] frames_path;
reg [6:0] bits;
reg table_ok;
integer file = 0;
integer got;

task read_frames;
    begin
        table_ok = 1'b1;
        for (k = 1; k <= 7; k = k + 1)
            length[k] = 0;
        if (!$value$plusargs("frames=%s", frames_path)) begin
            $display("no +frames=FILE given");
            table_ok = 1'b0;
        end else begin
            file = $fopen(frames_path, "r");
            if (file == 0) begin
                $display("cannot open frames file %0s", frames_path);
                table_ok = 1'b0;
            end
        end
        for (i = 0; table_ok && i < 64; i = i + 1) begin
            got = $fscanf(file, "%d %d %b\n", k, s, bits);
            if (got == -1) begin
                i = 64;
            end else if (got != 3 || k < 1 || k > 7 || s != length[k] || s > 7 || ^bits === 1'bx) begin
                $display("garbled frames line %0d", i + 1);
                table_ok = 1'b0;
            end else begin
                expected[8 * k + s] = bits;
                length[k] = length[k] + 1;
            end
        end
        if (file != 0)
            $fclose(file);
        for (k = 1; table_ok && k <= 7; k = k + 1)
            if (length[k] != 2 && length[k] != 4 && length[k] != 8) begin
                $display("frame of ratio %0d has %0d steps, not 2, 4 or 8", k, length[k]);
                table_ok = 1'b0;
            end
        if (!table_ok)
            failures = failures + 1;
    end
endtask

task check(input [8*12-1:0] phase);
    if (selects !== expected[8 * playing + shown]) begin
        $display("ratio %0d step %0d %0s: selects %b, expected %b",
                 playing, shown, phase, selects, expected[8 * playing + shown]);
        failures = failures + 1;
    end
endtask

// one period from the middle of the high phase; the falling edge must
// bring step s of ratio r, and the rising edge must change nothing
task play(input integer r, input integer s);
    begin
        steps = steps + 1;
        if (steps > STEP_LIMIT) begin
            $display("more than %0d steps", STEP_LIMIT);
            $display("EXB3_SEQ FAIL %0d", failures + 1);
            $finish(0);
        end
        playing = r;
        shown = s;
        #(PERIOD / 4) step = 1'b0;
        #(PERIOD / 2 - 1) check("before rise");
        #1 step = 1'b1;
        #1 check("after rise");
        #(PERIOD / 4 - 1);
    end
endtask

task play_frame(input integer r);
    for (s = 0; s < length[r]; s = s + 1)
        play(r, s);
endtask

task finish_frame(input integer r, input integer first);
    for (s = first; s < length[r]; s = s + 1)
        play(r, s);
endtask

initial begin
    read_frames;
    if (table_ok) begin

        // reset state, also across edges of step
        playing = 1;
        shown = 0;
        #1 rst_n = 1'b0;
        #(PERIOD / 4 - 1) check("in reset");
        step = 1'b0;
        #(PERIOD / 2) check("in reset");
        step = 1'b1;
        #(PERIOD / 4) rst_n = 1'b1;
        #1 check("after reset");
        #(PERIOD / 4 - 1);

        // ratio 0 keeps ratio 1 from reset
        finish_frame(1, 1);
        play_frame(1);
        play_frame(1);

        // every ratio, asked for in mid-frame, then 0 to keep it
        for (k = 1; k <= 7; k = k + 1) begin
            i = playing;
            play(i, 0);
            ratio = k;
            finish_frame(i, 1);
            play_frame(k);
            play_frame(k);
            play_frame(k);
            ratio = 3'd0;
            play_frame(k);
        end

        // only the ratio at the frame start counts
        play(7, 0);
        for (i = 1; i < length[7]; i = i + 1) begin
            ratio = i % 2 ? 3'd4 : 3'd2;
            play(7, i);
        end
        ratio = 3'd3;
        play_frame(3);

        // asynchronous reset in mid-frame
        play(3, 0);
        rst_n = 1'b0;
        playing = 1;
        shown = 0;
        #1 check("in reset");
        #(PERIOD / 8) rst_n = 1'b1;
        #(PERIOD / 8 - 1);
        finish_frame(1, 1);
        play_frame(3);
    end

    if (failures == 0)
        $display("EXB3_SEQ PASS");
    else
        $display("EXB3_SEQ FAIL %0d", failures);
    $finish(0);
end

endmodule

`timescale 1ps/1fs
// Reset test of the output deserializer: word and wclk must be known from the assertion of rst_n on.
module deser_reset_tb;

    localparam real PERIOD = 1.0e12 / 576.0e6;
    localparam real DOUT_DELAY = 1100.0;
    localparam int  UNRESET_CYCLES = 5;
    localparam int  FIRST_HOLD = 16;
    localparam int  SECOND_HOLD = 3;
    localparam int  STROBE_EDGE = 257;
    localparam int  RUN_CYCLES = 256;

    logic       clkout = 1'b0;
    logic       rst_n = 1'b1;
    logic       dout = 1'bx;
    logic [7:0] word;
    logic       wclk;

    always #(PERIOD / 2.0) clkout = ~clkout;

    deser dut (
        .clkout,
        .rst_n,
        .dout,
        .word,
        .wclk
    );

    integer      seed = 576;
    logic [31:0] draw;
    bit          dout_running = 1'b0;
    bit          checking = 1'b0;
    int          checks = 0;
    int          unknowns = 0;

    // dout from a fixed seed, unknown until the first release
    always @(posedge clkout)
        if (dout_running) begin
            draw = $random(seed);
            dout <= #(DOUT_DELAY) draw[0];
        end

    task automatic check(string where);
        checks++;
        // Each signal is tested alone, because Icarus 13 gives $isunknown of a concatenation as 1 for
        // some known values.
        if ($isunknown(word) || $isunknown(wclk)) begin
            if (unknowns < 10) $display("%t: word %b wclk %b %s", $realtime, word, wclk, where);
            unknowns++;
        end
    endtask

    // every clkout edge once the reset is asserted, just after the flops settle
    always @(clkout)
        if (checking) begin
            #1;
            check("at a clkout edge");
        end

    // rst_n low for a number of clkout edges, released on a falling edge
    task automatic pulse_reset(int after_ps, int hold);
        #(after_ps);
        rst_n = 1'b0;
        checking = 1'b1;
        #1;
        check("just after rst_n fell");
        repeat (hold) @(posedge clkout);
        @(negedge clkout);
        rst_n = 1'b1;
    endtask

    // an assertion from unknown flops with dout unknown, one in mid-word, and one with the load strobes set
    initial begin
        $timeformat(-9, 3, " ns", 12);
        repeat (UNRESET_CYCLES) @(posedge clkout);
        pulse_reset(300, FIRST_HOLD);
        dout_running = 1'b1;
        repeat (RUN_CYCLES + 3) @(posedge clkout);

        pulse_reset(500, SECOND_HOLD);
        repeat (RUN_CYCLES) @(posedge clkout);

        // The 257th edge after a release sets the eight load strobes, so rst_n falls while they are high and
        // the next edge would load word.
        repeat (STROBE_EDGE - RUN_CYCLES) @(posedge clkout);
        pulse_reset(300, SECOND_HOLD);
        repeat (RUN_CYCLES) @(posedge clkout);
        #10;

        $display("checked word and wclk %0d times after the reset was asserted", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

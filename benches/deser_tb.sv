`timescale 1ps/1fs
// Self-checking testbench of the output deserializer behind the real-number model of keiband.
module deser_tb;

    localparam real PERIOD = 1.0e12 / 576.0e6;
    localparam int WORDS = 4096;
    localparam int RESET_CYCLES = 16;
    localparam int EDGES = RESET_CYCLES + 8 * WORDS + 64;
    localparam real DOUT_GUARD = 200.0;
    localparam int MESSAGES = 10;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       dout;
    logic       clkout;
    logic [7:0] word;
    logic       wclk;

    always #(PERIOD / 2.0) clk = ~clk;

    keiband_model model (
        .clk,
        .in_amplitude(0.064),
        .in_frequency(433e6),
        .dout,
        .clkout
    );

    deser dut (
        .clkout,
        .rst_n,
        .dout,
        .word,
        .wclk
    );

    int         failures = 0;
    int         messages = 0;
    int         edges = 0;
    int         release_edge = 1 << 30;
    int         words = 0;
    int         toggles = 0;
    bit         taken [0:EDGES];
    logic [7:0] seen [0:EDGES];
    realtime    last_clkout_rise = -1.0e9;
    realtime    last_dout_change = -1.0e9;
    logic [7:0] expected;
    logic [7:0] bad_word;
    bit         word_bad;
    int         last_rise = -1;
    int         hold_until = -1;
    logic       wclk_before = 1'b0;

    function automatic void fail(string what);
        failures++;
        if (messages < MESSAGES) $display("%t: %s", $realtime, what);
        messages++;
    endfunction

    // reset, then a fixed count of edges
    initial begin
        $timeformat(-9, 3, " ns", 12);
        repeat (RESET_CYCLES) @(posedge clkout);
        @(negedge clkout);
        release_edge = edges;
        rst_n = 1'b1;
        while (edges < EDGES && !(words == WORDS && edges > hold_until)) @(negedge clkout);
        finish_run();
    end

    // stops the run if clkout stops
    initial begin
        repeat (EDGES + 64) @(posedge clk);
        fail("clkout stopped");
        finish_run();
    end

    task automatic finish_run();
        // a stream that hardly moves cannot show the bit order
        if (toggles < WORDS) begin
            $display("dout changed %0d times after the release", toggles);
            failures++;
        end
        if (words < WORDS) begin
            $display("%0d of %0d words seen", words, WORDS);
            failures += WORDS - words;
        end
        $display("checked %0d words after %0d clkout edges, dout changed %0d times", words, edges, toggles);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // decisions as the deserializer takes them
    // The two release flops hold the shift register clear for two edges after rst_n rises, so those
    // edges and every earlier one count as zeros.
    always @(posedge clkout) begin
        edges++;
        last_clkout_rise = $realtime;
        if ($realtime - last_dout_change < DOUT_GUARD) fail("dout changed just before the clkout edge");
        if (edges <= EDGES) taken[edges] = (edges <= release_edge + 2) ? 1'b0 : dout;
    end

    always @(dout) begin
        last_dout_change = $realtime;
        if (edges > release_edge) toggles++;
        if ($realtime - last_clkout_rise < DOUT_GUARD) fail("dout changed just after the clkout edge");
    end

    // word against the decisions, sampled mid-period
    // A rise of wclk after edge k frames the word loaded at edge k - 4. The load copies the shift register
    // as it stood before that edge, so word holds the decisions of edges k - 12 to k - 5 and must keep
    // them from edge k - 4 until edge k + 4.
    always @(negedge clkout) begin
        automatic int n = edges;

        if (n <= EDGES) seen[n] = word;
        if ($isunknown(word) || $isunknown(wclk)) fail("word or wclk unknown after reset");

        if (wclk === 1'b1 && wclk_before === 1'b0) begin
            if (last_rise < 0 && n != release_edge + 6)
                fail($sformatf("first wclk rise at edge %0d after the release", n - release_edge));
            if (last_rise >= 0 && n - last_rise != 8)
                fail($sformatf("wclk period of %0d clkout periods", n - last_rise));
            if (n >= 12 && n <= EDGES) begin
                for (int index = 0; index < 8; index++) expected[7 - index] = taken[n - 12 + index];
                word_bad = 1'b0;
                for (int m = n - 4; m <= n; m++)
                    if (seen[m] !== expected && !word_bad) begin
                        word_bad = 1'b1;
                        bad_word = seen[m];
                    end
                hold_until = n + 3;
            end
            last_rise = n;
        end else if (n <= hold_until && word !== expected && !word_bad) begin
            word_bad = 1'b1;
            bad_word = word;
        end

        // one verdict a word, once its window has closed
        if (n == hold_until) begin
            if (word_bad) fail($sformatf("word %02h where %02h was taken", bad_word, expected));
            if (hold_until - 15 > release_edge + 2 && words < WORDS) words++;
        end

        wclk_before = wclk;
    end

endmodule

// Runs keiband_model on one input tone and writes the bitstream as dout reads at each rising clkout edge.
`timescale 1ps/1fs

module keiband_tb;

    localparam real PERIOD = 1.0e12 / 576.0e6;

    logic clk = 1'b0;
    logic dout, clkout;
    real amplitude = 0.0, frequency = 433.0e6, burst_amplitude = 0.0, drive = 0.0;
    int cycles = 1024, warmup = 1024, burst = 0, fd, count = 0;
    string path = "bits.txt";

    keiband_model dut (.clk, .in_amplitude(drive), .in_frequency(frequency), .dout, .clkout);

    initial begin
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("warmup=%d", warmup));
        void'($value$plusargs("bits=%s", path));
        void'($value$plusargs("burst=%d", burst));
        void'($value$plusargs("burst_amplitude=%f", burst_amplitude));
        if (burst > warmup) $fatal(1, "keiband_tb: a burst of %0d cycles runs past the warm-up", burst);
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "keiband_tb: cannot write %s", path);
        // rising edges at n T from n = 0; the first burst cycles carry burst_amplitude
        for (int n = 0; n < warmup + cycles + 2; n++) begin
            drive = (n < burst) ? burst_amplitude : amplitude;
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
        $fclose(fd);
        if (count != cycles) $fatal(1, "keiband_tb: %0d bits written, not %0d", count, cycles);
        $finish;
    end

    // dout shows the decision of clock edge n after clkout edge n, so edge n + 1 reads it
    int edges = 0;
    always @(posedge clkout) begin
        if (edges > warmup && count < cycles) begin
            $fwrite(fd, "%0d\n", dout ? 1 : -1);
            count++;
        end
        edges++;
    end

endmodule

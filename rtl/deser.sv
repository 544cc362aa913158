// Output deserializer of keiband: it gathers the modulator's bitstream (dout, one decision a clkout period)
// into 8-bit words for the digital filter that follows, at fs/8 = 72 MHz. dout only ever meets a flop: an
// 8-bit shift register takes it on every rising clkout edge, and once every eight edges word takes the
// register through one mux a bit, each mux selected by a load strobe of its own, so no path at 576 MHz holds
// more than one gate. A 4-bit Johnson counter sets the phase, and its top bit is wclk, which rises four
// clkout periods after word changes. rst_n clears everything asynchronously and is released through two
// flops on clkout.
module deser (
    input  logic       clkout,
    input  logic       rst_n,
    input  logic       dout,
    output logic [7:0] word,
    output logic       wclk
);

    // reset release
    logic [1:0] release_sync;
    logic       reset_n;

    always_ff @(posedge clkout or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    // shift register and phase
    logic [7:0] shift;
    logic [3:0] phase;
    logic [7:0] load;

    always_ff @(posedge clkout or negedge reset_n)
        if (!reset_n) begin
            shift <= '0;
            phase <= '0;
        end else begin
            shift <= {shift[6:0], dout};
            phase <= {phase[2:0], ~phase[3]};
        end

    // one load strobe a bit of word, kept apart so that each drives a single select
    // phase 1100 is the only state with bits 2 and 1 at 10; the next edge enters 1000, and the one after it
    // loads word
    for (genvar index = 0; index < 8; index++) begin : strobe
        (* keep *)
        always_ff @(posedge clkout or negedge reset_n)
            if (!reset_n) load[index] <= 1'b0;
            else          load[index] <= phase[2] & ~phase[1];
    end

    // the earliest of the eight decisions lands in word[7]
    always_ff @(posedge clkout or negedge reset_n)
        if (!reset_n) word <= '0;
        else          word <= (shift & load) | (word & ~load);

    assign wclk = phase[3];

endmodule

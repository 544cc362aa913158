// Output deserializer of keiband: it gathers the modulator's bitstream (dout, one decision a clkout period)
// into 8-bit words for the digital filter that follows, at fs/8 = 72 MHz. A shift register takes dout on
// every rising clkout edge and a 3-bit count loads it into word once every eight edges. wclk is the count's
// top bit, so it rises four clkout periods after word changes and word is stable for four periods either
// side of the edge. rst_n clears everything asynchronously and is released through two flops on clkout.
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

    // shift, count and word
    logic [6:0] shift;
    logic [2:0] count;

    always_ff @(posedge clkout or negedge reset_n)
        if (!reset_n) begin
            shift <= '0;
            count <= '0;
            word  <= '0;
        end else begin
            shift <= {shift[5:0], dout};
            count <= count + 3'd1;
            // the earliest of the eight decisions lands in word[7]
            if (count == 3'd7) word <= {shift[6:0], dout};
        end

    assign wclk = count[2];

endmodule

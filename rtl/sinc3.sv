// sinc3: third-order CIC (sinc^3) decimator of tetdrift's bitstream, decimation R = 256.
//
// BS is the modulator's single-bit output (1 = +FS, coded +1; 0 = -FS, coded -1). It changes
// within 40 ns after CLK rises and is stable at CLK's fall, so every register here is clocked on
// CLK's falling edge and BS is read there.
//
// Transfer: word = sum over k = 0..765 of h[k] x[n-k], h = three 256-long boxcars convolved
// (H(z) = ((1 - z^-256) / (1 - z^-1))^3), taken at every 256th sample n. The sum of h is
// 256^3 = 2^24, so all-ones gives +16777216 and all-zeros -16777216.
//
// Flush (review R5): RSTN low clears every register at once; a change of TM clears them at the
// falling edge where it is seen. After a flush the words are those of a bitstream that was zero
// (neither +1 nor -1) before it: the first two words still hold that zero history (kernel longer
// than 512 samples), the third is the first whose 766 taps all lie after the flush. `valid` rises
// with the third word after a flush and stays high until the next flush.
//
// Latency after a flush (the bench and model/tb_tester.sv count on it):
//   RSTN rising between two falls: the first sample counted is at the third fall after it
//     (two-stage release synchroniser; RSTN is released on CLK's fall in the modulator's benches,
//     which this keeps out of a recovery race).
//   TM changing between two falls: the flush is at the third fall after it (two synchroniser
//     stages and one for the edge detector); the first sample counted is at the fourth.
// Word k (k = 1, 2, ...) after a flush is loaded at the fall of the 256*k-th counted sample, and
// `strobe` is high for the one CLK period after each new word.
module sinc3 (
  input  logic               CLK,
  input  logic               RSTN,    // active low: clears everything (flush)
  input  logic               TM,      // test mode pin: any change flushes
  input  logic               BS,      // bitstream, read on CLK's fall
  output logic signed [25:0] word,    // +-2^24 at full scale
  output logic               valid,   // word is the third or a later one since the last flush
  output logic               strobe   // high for one CLK period after a new word
);
  // Width W = 26 for every integrator, comb and the word. The output range is [-2^24, +2^24]:
  // +2^24 needs 25 magnitude bits plus a sign, so a 25-bit word (max +2^24 - 1) would wrap at
  // positive full scale (second review, case 3). Integrators in two's complement may wrap
  // (modulo 2^26) because the combs subtract modulo 2^26 too, and the true output fits in 26
  // bits (Hogenauer: width >= input bits + N log2(R) = 2 + 3 * 8 = 26 for a +-1 input).
  localparam int W = 26;
  localparam int R = 256;   // decimation; the counter below is log2(R) = 8 bits wide

  // --- Reset release synchroniser (2 stages, cleared at once by RSTN) -----------------------
  logic [1:0] rst_q;
  always_ff @(negedge CLK or negedge RSTN)
    if (!RSTN) rst_q <= 2'b00;
    else       rst_q <= {rst_q[0], 1'b1};
  wire run = rst_q[1];

  // --- TM: two synchroniser stages and one more for the change detector ---------------------
  // Not reset: while RSTN is low they keep following TM, so a TM level held through reset is no
  // change after release. (Their power-up value does not matter: RSTN low flushes anyway.)
  logic [2:0] tm_q;
  always_ff @(negedge CLK) tm_q <= {tm_q[1:0], TM};
  wire tm_change = tm_q[2] ^ tm_q[1];

  wire flush = !run || tm_change;

  // --- Integrators at the input rate --------------------------------------------------------
  // Each takes the next value of the one before it, so the third integrator holds the triple
  // sum of every sample up to and including the current one (no pipeline delay; three 26-bit
  // adders in a chain are far inside a 1.95 us period).
  logic signed [W-1:0] i1, i2, i3;
  wire  signed [W-1:0] x   = BS ? W'(1) : -W'(1);   // +1 / -1
  wire  signed [W-1:0] i1n = i1 + x;
  wire  signed [W-1:0] i2n = i2 + i1n;
  wire  signed [W-1:0] i3n = i3 + i2n;

  // --- Decimation counter: 8 bits, 256 samples a word ---------------------------------------
  logic [7:0] cnt;
  wire last = (cnt == 8'(R - 1));   // this fall takes the 256th sample of the word

  // --- Combs at the output rate (differential delay 1 word) ---------------------------------
  logic signed [W-1:0] z1, z2, z3;  // last word's comb inputs
  wire  signed [W-1:0] d1 = i3n - z1;
  wire  signed [W-1:0] d2 = d1 - z2;
  wire  signed [W-1:0] d3 = d2 - z3;

  // Words since the flush, saturating at 3: 2 bits are enough to count to the third word.
  logic [1:0] nword;

  always_ff @(negedge CLK or negedge RSTN) begin
    if (!RSTN) begin
      i1 <= '0; i2 <= '0; i3 <= '0;
      z1 <= '0; z2 <= '0; z3 <= '0;
      cnt <= '0; nword <= '0;
      word <= '0; valid <= 1'b0; strobe <= 1'b0;
    end else if (flush) begin
      i1 <= '0; i2 <= '0; i3 <= '0;
      z1 <= '0; z2 <= '0; z3 <= '0;
      cnt <= '0; nword <= '0;
      word <= '0; valid <= 1'b0; strobe <= 1'b0;
    end else begin
      i1 <= i1n; i2 <= i2n; i3 <= i3n;
      cnt <= cnt + 8'd1;                 // wraps from 255 to 0
      strobe <= last;
      if (last) begin
        z1 <= i3n; z2 <= d1; z3 <= d2;
        word <= d3;
        if (nword != 2'd3) nword <= nword + 2'd1;
        valid <= (nword >= 2'd2);        // this is word nword + 1: the third or later
      end
    end
  end
endmodule

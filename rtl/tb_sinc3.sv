// tb_sinc3: bench of rtl/sinc3.sv against a bit-exact reference (Icarus: iverilog -g2012).
//
// The reference is the direct convolution form of sinc3, not the RTL's integrator-comb
// structure: the kernel h[k] (k = 0..765) is the number of ways to write k = a + b + c with
// a, b, c in 0..255 (counted by loops at start-up), and each word is sum_k h[k] x[n-1-k] over the
// bits counted since the last flush, +1 for a one, -1 for a zero, 0 before the flush.
// Which falls of CLK flush and which bits count is sinc3's documented latency (see rtl/sinc3.sv):
// RSTN rising between falls N and N+1 -> falls N+1, N+2 flush, N+3 counts; TM changing between
// falls N and N+1 -> fall N+3 flushes, N+4 counts. Stimuli change on CLK's rise, as BS does in
// the modulator.
//
// After every fall the bench checks word, valid and strobe: strobe exactly at every 256th counted
// bit, the word there equal to the reference, valid low until the third word after a flush and
// high from it on. It prints `fail_count`, `cases` (the cases that ran to their end with the words
// they expect) and the words of the full-scale cases, and exits non-zero on any failure or on a
// case short of its words.
`timescale 1ns/1ps
module tb_sinc3;
  localparam int NCASES = 6;
  localparam int HLEN = 766;            // 3 * (256 - 1) + 1 taps
  localparam int MAXN = 65536;          // longest run between flushes, in bits

  logic CLK = 1'b1, RSTN = 1'b0, TM = 1'b0, BS = 1'b0;
  logic signed [25:0] word;
  logic valid, strobe;

  sinc3 dut (.CLK(CLK), .RSTN(RSTN), .TM(TM), .BS(BS), .word(word), .valid(valid), .strobe(strobe));

  // Clock: function only (the 512 kHz period matters to the flow's timing, not here).
  always #1000 CLK = ~CLK;              // falls at 1000, 3000, ...; rises at 2000, 4000, ...

  // ---------------- reference ----------------
  longint h [0:HLEN-1];
  int     hist [0:MAXN-1];              // +1 / -1, the bits counted since the last flush
  int     nref = 0;                     // bits counted since the last flush
  longint fall = 0;                     // falls of CLK so far
  longint flush_lo = -1, flush_hi = -1; // falls in [flush_lo, flush_hi] flush
  longint exp_word = 0;
  int     fail_count = 0;
  int     words_checked = 0;            // valid words compared, all cases
  int     case_words = 0;               // valid words compared in the current case
  longint last_valid_word = 0;

  function automatic longint ref_word(input int n);
    longint s;
    s = 0;
    for (int k = 0; k < HLEN; k++)
      if (n - 1 - k >= 0) s += h[k] * hist[n - 1 - k];
    return s;
  endfunction

  // h[k] = #{(a, b, c) in 0..255^3 : a + b + c = k}: first the pairs (a, b) by their sum, then
  // each such pair with the 256 values of c.
  longint h2 [0:510];
  initial begin
    longint sum;
    sum = 0;
    for (int k = 0; k < 511; k++) h2[k] = 0;
    for (int a = 0; a < 256; a++)
      for (int b = 0; b < 256; b++) h2[a + b] += 1;
    for (int k = 0; k < HLEN; k++) begin
      h[k] = 0;
      for (int c = 0; c < 256; c++)
        if (k - c >= 0 && k - c <= 510) h[k] += h2[k - c];
      sum += h[k];
    end
    if (sum != 64'd16777216) begin
      $display("FAIL: reference kernel sums to %0d, not 16777216", sum);
      fail_count++;
    end
  end

  task automatic fail(input string what);
    fail_count++;
    if (fail_count <= 20) $display("FAIL at fall %0d (%0d bits since flush): %s", fall, nref, what);
  endtask

  // Sample with the DUT on the fall; check its outputs just after it.
  always @(negedge CLK) begin
    logic b;
    b = BS;
    fall++;
    if (!RSTN || (fall >= flush_lo && fall <= flush_hi)) begin
      nref = 0;
      exp_word = 0;
    end else begin
      hist[nref] = b ? 1 : -1;
      nref++;
      if (nref % 256 == 0) exp_word = ref_word(nref);
    end
    #1;
    if (valid !== (nref >= 768)) fail($sformatf("valid = %b, expected %b", valid, nref >= 768));
    if (strobe !== (nref > 0 && nref % 256 == 0)) fail($sformatf("strobe = %b", strobe));
    if (word !== 26'(exp_word)) fail($sformatf("word = %0d, reference %0d", word, exp_word));
    if (nref >= 768 && nref % 256 == 0) begin
      words_checked++;
      case_words++;
      last_valid_word = word;
    end
  end

  // ---------------- stimulus helpers ----------------
  // Everything changes 10 ns after CLK rises.
  task automatic rise; @(posedge CLK); #10; endtask

  task automatic do_reset(input int cycles);
    rise;
    RSTN = 1'b0;
    #1;
    if (valid !== 1'b0) fail("valid high while RSTN is low (before any fall)");
    repeat (cycles) rise;
    RSTN = 1'b1;
    flush_lo = fall + 1; flush_hi = fall + 2;   // released between fall and fall + 1
  endtask

  task automatic toggle_tm;
    TM = ~TM;
    flush_lo = fall + 3; flush_hi = fall + 3;
  endtask

  int seed = 32'h5eed_0007;
  function automatic logic prbs; return $urandom(seed) & 1; endfunction

  // DC-like bitstream: a first-order delta-sigma of 0.25 FS (scaled by 4), period 8, 5 ones in 8
  int dsv = 0;
  function automatic logic dc_bit;
    logic y;
    y = (dsv >= 0);
    dsv += y ? -3 : 5;
    return y;
  endfunction

  int cases = 0;
  longint full_scale_word = 0, neg_full_scale_word = 0, dc_word = 0;

  task automatic end_case(input string name, input int need_words, input int fails_before);
    if (case_words < need_words) begin
      fail($sformatf("case %s saw %0d valid words, expected %0d", name, case_words, need_words));
    end else begin
      cases++;
    end
    $display("case %s: %0d valid words, %0d failures", name, case_words, fail_count - fails_before);
    case_words = 0;
  endtask

  initial begin
    int f0;
    int seen_change_words;
    #1;
    void'($urandom(seed));

    // 1. all ones: every valid word is +2^24
    f0 = fail_count;
    do_reset(4); BS = 1'b1;
    repeat (256 * 6 + 8) begin
      rise;
      if (strobe && valid && word !== 26'sd16777216) fail($sformatf("all-ones word %0d, expected 16777216", word));
    end
    full_scale_word = last_valid_word;
    end_case("all_ones", 4, f0);

    // 2. all zeros: every valid word is -2^24
    f0 = fail_count;
    do_reset(4); BS = 1'b0;
    repeat (256 * 6 + 8) begin
      rise;
      if (strobe && valid && word !== -26'sd16777216) fail($sformatf("all-zeros word %0d, expected -16777216", word));
    end
    neg_full_scale_word = last_valid_word;
    end_case("all_zeros", 4, f0);

    // 3. pseudo-random bits, fixed seed, 40 words
    f0 = fail_count;
    do_reset(4);
    repeat (256 * 40 + 8) begin BS = prbs(); rise; end
    end_case("random", 38, f0);

    // 4. DC-like 0.25 FS (5 ones in 8): every valid word is 2^24 / 4 = 4194304
    f0 = fail_count;
    do_reset(4); dsv = 0;
    repeat (256 * 8 + 8) begin
      BS = dc_bit(); rise;
      if (strobe && valid && word !== 26'sd4194304) fail($sformatf("0.25 FS word %0d, expected 4194304", word));
    end
    dc_word = last_valid_word;
    end_case("dc_quarter", 6, f0);

    // 5. TM change mid-word: valid drops at the flush and comes back with the third word after
    // it, which equals the reference started at the flush. Then TM back, the same again.
    f0 = fail_count;
    do_reset(4);
    repeat (256 * 4 + 100) begin BS = prbs(); rise; end
    if (!valid) fail("no valid word before the TM change");
    for (int t = 0; t < 2; t++) begin
      toggle_tm;
      seen_change_words = case_words;
      repeat (256 * 3 + 3) begin BS = prbs(); rise; end
      // three falls to the flush, then 768 bits: the third word is out, valid high
      if (case_words != seen_change_words + 1) fail("after a TM change: not exactly one valid word by the third word");
      repeat (256 * 2 + 77) begin BS = prbs(); rise; end
    end
    end_case("tm_change", 2 + 2 * 3, f0);

    // 6. reset mid-word: the same with RSTN low for 2 cycles
    f0 = fail_count;
    do_reset(4);
    repeat (256 * 4 + 150) begin BS = prbs(); rise; end
    if (!valid) fail("no valid word before the reset");
    do_reset(2);
    seen_change_words = case_words;
    repeat (256 * 3 + 2) begin BS = prbs(); rise; end
    if (case_words != seen_change_words + 1) fail("after a reset: not exactly one valid word by the third word");
    repeat (256 * 2 + 10) begin BS = prbs(); rise; end
    end_case("reset_mid_word", 2 + 3, f0);

    $display("full_scale_word = %0d", full_scale_word);
    $display("neg_full_scale_word = %0d", neg_full_scale_word);
    $display("dc_quarter_word = %0d", dc_word);
    $display("words_checked = %0d", words_checked);
    $display("cases = %0d", cases);
    $display("cases_expected = %0d", NCASES);
    $display("fail_count = %0d", fail_count);
    if (fail_count != 0 || cases != NCASES) $fatal(1, "sinc3 bench: FAIL");
    $display("sinc3 bench: PASS");
    $finish;
  end
endmodule

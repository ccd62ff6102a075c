// tb_tester: the production tester's offset reading (review D1; architecture, "the offset
// reading"), simulated on the real-number model model/tetdrift_model.sv through the decimator
// rtl/sinc3.sv, for the model bench (benches/model.py). The bench writes params.svh beside the run:
// the corner's block parameters (P_*, as for model/tb_model.sv) and the tester's
//   P_NWORD     valid words averaged in a reading (N);
//   P_NADD, P_VOS_ADD   offsets added to the corner's own VOS1 (P_VOS1), V;
//   P_NSEED     noise seeds 1..P_NSEED;   P_NPRE, P_VPRE   cycles converted before TM, their input.
// One reading for each added offset and seed (P_NADD x P_NSEED), in one run:
//   1. RSTN low for 8 cycles (the model cleared by restart() with VOS1 = P_VOS1 + the added offset
//      and the seed; sinc3 cleared), taken and released 1 ns after a fall of CLK (the modulator's
//      benches release it on CLK's fall; 1 ns after keeps sinc3's flops out of a race here);
//   2. P_NPRE cycles of normal conversion of P_VPRE with TM = 0 (the state the test starts from is
//      a converting loop's, not reset's);
//   3. TM asserted 20 ns after a rise of CLK: from the next cycle the model's input is zero (test
//      mode feeds VTST to both sides); the change flushes sinc3 (its header: flush at the third
//      fall after the change, the first sample counted at the fourth);
//   4. the words read at each fall with `strobe` high; those with `valid` low (the first two after
//      the flush) are skipped, the next P_NWORD are averaged:
//      reading = mean(word) / 2^24 x 0.5 V (a word of +-2^24 is +-FS, FS = 0.5 V differential).
// The clock: one `cycle` call of the model at each rise of CLK (the phase 2 that ended there and
// the strobe that the rise starts), BS set from its decision 10 ns after the rise (BS changes within
// 40 ns after CLK rises) and read by sinc3 at the next fall. BS is 0 while RSTN is low (D = 0).
// Prints, for each reading, `reading SEED VOS1_V READING_V`, and `tester_cycles`: the CLK falls
// from TM's assertion to the fall that loads the last word averaged (the record), the same in
// every reading. Fails ($fatal) when a reading ends without its words.
`timescale 1ns/1ps
`include "params.svh"
module tb_tester;
    localparam real TCLK = 1953.125;                    // ns, 512 kHz
    localparam integer NMAX = 256 * (P_NWORD + 4);      // bound of a record, in CLK cycles

    logic CLK = 1'b0, RSTN = 1'b0, TM = 1'b0, BS = 1'b0;
    logic signed [25:0] word;
    logic valid, strobe;
    real u = 0.0, y;

    tetdrift_model #(.CS(P_CS), .CR(P_CR), .CI1(P_CI1), .CP(P_CP), .T2(P_T2), .SR(P_SR),
                     .TAU(P_TAU), .VLIM1(P_VLIM1), .VN_RMS(P_VN_RMS),
                     .VOS1(P_VOS1), .VOS_CMP(P_VOS_CMP), .NG(P_NG), .GAIN_V(P_GAIN_V),
                     .GAIN_DB(P_GAIN_DB), .SEED(P_SEED)) m ();
    sinc3 dec (.CLK(CLK), .RSTN(RSTN), .TM(TM), .BS(BS), .word(word), .valid(valid), .strobe(strobe));

    always #(TCLK / 2.0) CLK = ~CLK;

    // the modulator: one cycle a rise of CLK while out of reset; BS 10 ns after the rise
    always @(posedge CLK)
        if (RSTN) begin
            m.cycle(u, y);
            #10 BS = (y > 0.0);
        end

    integer r, k, nw, ncyc, record;
    longint sum;
    real vos, reading;
    initial begin
        record = -1;
        for (r = 0; r < P_NADD * P_NSEED; r = r + 1) begin
            vos = P_VOS1 + P_VOS_ADD[r % P_NADD];
            @(negedge CLK);
            #1 RSTN = 1'b0; TM = 1'b0; BS = 1'b0; u = P_VPRE;
            m.restart(vos, r / P_NADD + 1);
            repeat (8) @(negedge CLK);
            #1 RSTN = 1'b1;
            repeat (P_NPRE) @(posedge CLK);
            @(posedge CLK);
            #20 TM = 1'b1;
            u = 0.0;                                    // the cycles after this rise integrate VTST
            nw = 0; ncyc = 0; sum = 0;
            while (nw < P_NWORD) begin
                @(negedge CLK);
                #1 ncyc = ncyc + 1;
                if (strobe && valid) begin
                    sum = sum + longint'(word);
                    nw = nw + 1;
                end
                if (ncyc > NMAX) $fatal(1, "tb_tester: reading %0d has %0d of %0d valid words after %0d cycles",
                                        r, nw, P_NWORD, ncyc);
            end
            if (record >= 0 && ncyc != record) $fatal(1, "tb_tester: reading %0d took %0d cycles, the first %0d",
                                                     r, ncyc, record);
            record = ncyc;
            reading = (real'(sum) / P_NWORD) / 16777216.0 * 0.5;
            $display("reading %0d %.9e %.9e", r / P_NADD + 1, vos, reading);
        end
        $display("tester_readings = %0d", P_NADD * P_NSEED);
        $display("tester_cycles = %0d", record);
        $finish;
    end
endmodule

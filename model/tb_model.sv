// tb_model: runs model/tetdrift_model.sv for the model bench (benches/model.py). The bench writes
// params.svh beside the run (the corner's block parameters, or the ideal ones, the stimulus, the
// seed) and reads bits.txt (one decision a line, 1 = +FS) and the lines this prints. Stimulus:
// P_MODE 0, a sine of amplitude P_AMP (V, differential) at P_FIN (the SNDR runs); P_MODE 1, the
// DC input P_VDC from the state at release P_X1_0, P_X2_0 (the transistor run's for the match,
// review R6; zero for the alignment check). P_N cycles after release.
// Alignment: line k of bits.txt is cycle k's decision (cycle k integrates with decision k - 1,
// then strobes), and x1_32, x1_288 are x1 after cycles 32 and 288, so the updates of cycles
// 33-288 are driven by lines 32-287: the window of the corrected mean (benches/model.py).
`include "params.svh"
module tb_model;
    tetdrift_model #(.CS(P_CS), .CR(P_CR), .CI1(P_CI1), .CP(P_CP), .T2(P_T2), .SR(P_SR),
                     .TAU(P_TAU), .VLIM1(P_VLIM1), .VN_RMS(P_VN_RMS),
                     .VOS1(P_VOS1), .VOS_CMP(P_VOS_CMP), .NG(P_NG), .GAIN_V(P_GAIN_V),
                     .GAIN_DB(P_GAIN_DB), .SEED(P_SEED)) m ();
    integer f, k;
    real u, y;
    initial begin
        f = $fopen("bits.txt", "w");
        if (P_MODE == 1) m.start(P_X1_0, P_X2_0, -1.0);
        for (k = 1; k <= P_N; k = k + 1) begin
            u = (P_MODE == 0) ? P_AMP * $sin(6.283185307179586 * P_FIN * k / P_FS) : P_VDC;
            m.cycle(u, y);
            $fwrite(f, "%0d\n", (y > 0.0) ? 1 : 0);
            if (k == 32 || k == 288) $display("x1_%0d = %.9e", k, m.x1);
        end
        $fclose(f);
        $display("cycles = %0d", P_N);
        $finish;
    end
endmodule

# dac_top_min: integ1's summing node below VSS at the start of phase 1

Seen: `dac_order.top_min_v` read -0.129 V at ff_hot against -0.1 V, -0.070 V at tt (`signoff sim
signoff/tetdrift.toml dac_order --corner ff_hot`, and `--corner tt`, before the fix; ss_cold
-0.050 V in the sign-off run of caaf7e6).
Where: the waveforms (dac_order.txt) put the minimum on integ1's SN, 14 ns after CLK rises, in
every cycle, reset included (-0.124 V in reset, -0.129 V in the first cycle after release): the
P1D edge. integ2's summing nodes stay at +0.048 V or above. integ1's SP reaches -0.070 V at the
P2D edge of phase 2, when D = 0 moves both of its bottoms down while XT2 ties it to the OTA input.
Cause: in phase 1 SN sits at VCMI (0.2 V) through XT1N, where only the nMOS half conducts
(review C7). On P1D the bottom of Cs- goes from AP to AN (0.86 to 0.46 V at ff_hot, 0.8 FS) and
the Cr short (SH, from ctrl) takes the bottom of Cr- from VREFP to about 0.5 V: a kick of about
0.37 V on the node's 4 pF. A scratch run of the same deck with the phases saved (reset and one
cycle, ff_hot) put the whole fall of SN in 0.12 ns, set by SH's 0.08 ns edge (2.2/1 um drivers
into about 40 fF) and P1D's 0.14 ns edge, against about 0.5 ns for XT1 to pull the node back.
At -0.13 V, XT2N (gate at 0 V) also starts to conduct from the held OTA input GP.
Attempts (each `signoff sim signoff/tetdrift.toml dac_order --corner ff_hot`; the per-node
figures from its dac_order.txt):
1. XT1P/XT1N in `ip/integ1.spice` from W = 4 um to 8 um: top_min_v -0.070 V at ff_hot, now set by
   SP at P2D (SN -0.053 V). Not kept: it adds 4 um of nMOS and 8 um of pMOS, junction and channel
   charge, to each summing node, for a figure that attempt 2 reaches without them.
2. The Cr short's closing edge slowed in `ip/ctrl.spice`: SH pull-up 2.2u/0.13u to 0.5u/0.5u, SHB
   pull-down 1u/0.13u to 0.3u/0.5u (SH rise 1.0-1.2 ns, SHB fall 0.65-0.81 ns over tt, ss_cold
   and ff_hot, from a scratch edge run into the two Cr-short tgs; the opening edges unchanged).
   top_min_v -0.0704 V at ff_hot (SP at P2D, as before; SN -0.020 V), -0.063 V at tt (SP at
   P2D; SN +0.006 V), -0.050 V at ss_cold (SP at P2D; SN +0.034 V). Kept.
No third attempt: the row is met at every corner. Its figure is now the phase-2 kick on SP
(P2D and the DAC selects), 30 mV inside the limit. P1D/P2D were left as they are: clk_edge
(2 ns) leaves their rising edges about 2x at ss_cold, and the Cr short alone was enough.
Fix: attempt 2. Rows the change can reach, at tt after it (`signoff sim signoff/tetdrift.toml
BENCH --corner tt`): dac_order lag 7.268 ns, sel_idle 0.0012 V, top_max 0.4805 V, release_errors
0, bs_delay 11.104 ns; cmp errors 0, t_1mv 1.63 ns, ctrl_errors 0; cm_release cm1 19.563 mV, cm2
22.624 mV, over 10 mismatch samples 14.061-22.887 and 19.598-23.920 mV. clk, integ1_offset,
referral, noise and ota1_settle do not place ctrl (clkgen alone, or bench phases); at tt they read
clk gap 5.932-6.266 ns, adv 2.567 ns, edge 0.67 ns; integ1_offset 190.2 uV sigma (20 samples);
referral ratio 1.0017; noise 9.956 uV, selfcheck 1.000 (125 C); ota1_settle error 2.0e-6.
mod_dc and testmode (35 minutes and more each) were not run with the change.

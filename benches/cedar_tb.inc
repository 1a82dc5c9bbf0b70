* cedar_tb.inc: the SoC side that every converter bench shares (included by benches/*.sp; nothing of
* the IP). Review of the first cut, RV8: written once here, not in every deck.
*
* cedar_tb_soc: the SoC around the IP.
* - Its own rail vdd_tb (clean, from {vdd}); CLK at 32 MHz and RST_N (released at 40 ns) from
*   sources; CLK, RST_N, START, RANGE and SEL reach the logic through kit buffers with real edges.
* - cedar_ctrl, co-simulated through ngspice's d_cosim and Verilator, beside the firmware's list of
*   conversions (benches/tb/cedar_tb_seq.sv): both in one library, build/logic/cedar_tb_cosim.so
*   (benches/tb/cedar_tb_cosim.sv; two Verilator libraries in one process crash ngspice). Inputs are
*   read by adc_bridges at VDD/2, outputs driven by dac_bridges from 0 to VDD with 100 ps edges; the
*   AFE puts a kit buffer behind every control, as the placed logic would have.
* - The list (parameter id: cal 0, finish, ripple and short 1, float 2, ratio 3, energy 4, demo (and
*   `make sweep` in the fine range) 5, `make sweep` in the coarse range 6, bottom of each range 7)
*   starts each conversion 3 CLK after the last DONE has been read, so no run waits in a slot sized
*   for the slow corner (review of the first cut, RV2). It drives START, RANGE
*   and SEL, the bench's own switches k0-k2 (0 to VDD), and seqend, which rises 3 CLK after the last
*   DONE: decks stop their transient on it (`stop when v(seqend) > 0.7`).
* - p0 p1: the prescaler's two bits (architecture, Energy, second design, lever E1), VDD level from
*   the level above, read by the logic like CKM, CK1, CK2 and FIN.
.subckt cedar_tb_soc vdd k0 k1 k2 seqend clk start ckm ck1 ck2 fin p0 p1 pre sa sb sr sd ga gb rng en rstc
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done ovf err id=7
vtb vdd_tb 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 15n 100p 100p 15.525n 31.25n)
vrst rst_s 0 pwl(0 0 40n 0 40.1n {vdd})
xbclk clk_s 0 0 vdd_tb vdd_tb clk sky130_fd_sc_hd__clkbuf_4
xbrst rst_s 0 0 vdd_tb vdd_tb rst_n sky130_fd_sc_hd__buf_2
xbstart start_s 0 0 vdd_tb vdd_tb start sky130_fd_sc_hd__buf_2
xbrange range_s 0 0 vdd_tb vdd_tb range sky130_fd_sc_hd__buf_2
xbsel0 sel0_s 0 0 vdd_tb vdd_tb sel0 sky130_fd_sc_hd__buf_2
xbsel1 sel1_s 0 0 vdd_tb vdd_tb sel1 sky130_fd_sc_hd__buf_2
xbsel2 sel2_s 0 0 vdd_tb vdd_tb sel2 sky130_fd_sc_hd__buf_2
* The list's number, as three constant inputs.
vid0 id0 0 {vdd*(id-2*floor(id/2))}
vid1 id1 0 {vdd*(floor(id/2)-2*floor(id/4))}
vid2 id2 0 {vdd*floor(id/4)}
aadc [id2 id1 id0 done rst_n clk p1 p0 fin ck2 ck1 ckm sel2 sel1 sel0 range start rst_n clk]
+ [d_id2 d_id1 d_id0 d_qdone d_qrstn d_qclk
+ d_p1 d_p0 d_fin d_ck2 d_ck1 d_ckm d_sel2 d_sel1 d_sel0 d_range d_start d_rstn d_clk] cedar_tb_adc
alogic [d_id2 d_id1 d_id0 d_qdone d_qrstn d_qclk
+ d_p1 d_p0 d_fin d_ck2 d_ck1 d_ckm d_sel2 d_sel1 d_sel0 d_range d_start d_rstn d_clk]
+ [d_end d_k2 d_k1 d_k0 d_qrange d_qsel2 d_qsel1 d_qsel0 d_qspare d_qstart
+ d_err d_ovf d_done d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_rstc d_en d_rng d_gb d_ga d_sd d_sr d_sb d_sa d_pre] cedar_tb_cosim
adac [d_end d_k2 d_k1 d_k0 d_qrange d_qsel2 d_qsel1 d_qsel0 d_qstart
+ d_err d_ovf d_done d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_rstc d_en d_rng d_gb d_ga d_sd d_sr d_sb d_sa d_pre]
+ [seqend k2 k1 k0 range_s sel2_s sel1_s sel0_s start_s
+ err ovf done code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ rstc en rng gb ga sd sr sb sa pre] cedar_tb_dac
.model cedar_tb_adc adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-11 fall_delay=1e-11
.model cedar_tb_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1e-10 t_fall=1e-10
.model cedar_tb_cosim d_cosim simulation="$ROOT/build/logic/cedar_tb_cosim.so" delay=1e-11
.ends cedar_tb_soc

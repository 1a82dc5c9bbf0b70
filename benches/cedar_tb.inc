* cedar_tb.inc: what the converter benches share (included by benches/*.sp; nothing of the IP).
*
* cedar_tb_logic: cedar_ctrl co-simulated through ngspice's d_cosim and Verilator (built by `make`
* into build/logic/cedar_cosim.so; the bit order is in rtl/cedar_cosim.sv). Its inputs are read by
* adc_bridges at VDD/2, its outputs driven by dac_bridges from 0 to VDD with 100 ps edges; the AFE
* puts a kit buffer behind every control, as the placed logic would have.
.subckt cedar_tb_logic vdd clk rst_n start range sel0 sel1 sel2 ckm ck1 ck2 fin
+ pre sa sb sr sd ga gb rng en rstc
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 done ovf err
aadc [0 fin ck2 ck1 ckm sel2 sel1 sel0 range start rst_n clk]
+ [d_sp d_fin d_ck2 d_ck1 d_ckm d_sel2 d_sel1 d_sel0 d_range d_start d_rstn d_clk] cedar_tb_adc
alogic [d_sp d_fin d_ck2 d_ck1 d_ckm d_sel2 d_sel1 d_sel0 d_range d_start d_rstn d_clk]
+ [d_err d_ovf d_done d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_rstc d_en d_rng d_gb d_ga d_sd d_sr d_sb d_sa d_pre] cedar_tb_cosim
adac [d_err d_ovf d_done d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_rstc d_en d_rng d_gb d_ga d_sd d_sr d_sb d_sa d_pre]
+ [err ovf done code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ rstc en rng gb ga sd sr sb sa pre] cedar_tb_dac
.model cedar_tb_adc adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-11 fall_delay=1e-11
.model cedar_tb_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1e-10 t_fall=1e-10
.model cedar_tb_cosim d_cosim simulation="$ROOT/build/logic/cedar_cosim.so" delay=1e-11
.ends cedar_tb_logic

* core: the drawn race core alone (row core_finish), VCT0 when Finish fires, and the race skew
* Two copies of cedar_core (signoff supplies it: the extracted layout, or with --schematic the
* schematic spice/cedar_core.spice), each driven as in spice/cedar_afe.spice: five
* cedar_lshi launch shifters on VLOW and VHIGH (slices 1-3 disabled, the fine range), the clear
* and the enable each through a kit buffer and a cedar_lsdn from VDD, the decisions into cedar_lsup
* to VDD, and its own cedar_edgegen: the loop of the converter, which launches the next edge once
* both s0s and rs have arrived, and stops on the first Finish. The clear is high for the first 2 ns,
* the enable rises at 3 ns.
*   xc1: a 4 pF sensor node (about 5 mV an edge, so the reading resolves the finish point) on VCT0, precharged to VHIGH, that slice 0 alone discharges, edge by
*        edge, until the reference delayed by the finish delay still leads slice 0 and fin rises.
*   xc2: VCT0 held at VLOW, as the reference's supply: the race's own skew.
* Figures (name = number):
*   vfinish_v       VCT0 of xc1 when its fin crosses VLOW/2 rising (row core_finish)
*   skew_rise_ps    xc2: s0s minus rs at VLOW/2, rising edges (first launch after the clear);
*   skew_fall_ps    the same, falling edges. Positive: slice 0 late.
* The run starts from an operating point (at slow it needs gmin stepping). Started from the supplies
* alone (uic, used while the operating point search failed at slow with the edge generator of
* commit 5694389), the edge generator of this build fired Finish at once at fast. The skews are taken
* after 5 ns (the clear, then the enable).
.include ../spice/cedar_core.spice
.include ../build/layout/cedar_core_drivers.spice
.param vdd=1.8 vhigh=1.6 vlow=1.1
vvdd vdd 0 {vdd}
vvhigh vhigh_s 0 {vhigh}
rvhigh vhigh_s vhigh 1
vvlow vlow_s 0 {vlow}
rvlow vlow_s vlow 1
* the clear and the enable, from VDD through kit buffers and the down-shifters
vr rsrc 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
xbrst rsrc 0 0 vdd vdd rst_d sky130_fd_sc_hd__buf_2
xdrst rst_d rst vlow 0 cedar_lsdn
ve esrc 0 PWL(0 0 3n 0 3.1n {vdd})
xben esrc 0 0 vdd vdd en_d sky130_fd_sc_hd__buf_2
xden en_d en vlow 0 cedar_lsdn
* --- xc1: the sensor node on VCT0
cs vct0a 0 4p
.ic v(vct0a)={vhigh}
xa0 launcha vlow in0a vlow vhigh 0 cedar_lshi
xa1 launcha 0 in1a vlow vhigh 0 cedar_lshi
xa2 launcha 0 in2a vlow vhigh 0 cedar_lshi
xa3 launcha 0 in3a vlow vhigh 0 cedar_lshi
xar launcha vlow inra vlow vhigh 0 cedar_lshi
xc1 in0a in1a in2a in3a inra vct0a vhigh vhigh vhigh rst s0sa rsa ck1a ck2a fina vlow 0 cedar_core
xega s0sa rsa en fina launcha vlow 0 cedar_edgegen
xu1a ck1a ck1ha vlow vdd 0 cedar_lsup
xu2a ck2a ck2ha vlow vdd 0 cedar_lsup
xufa fina finha vlow vdd 0 cedar_lsup
* --- xc2: VCT0 at VLOW
xb0 launchb vlow in0b vlow vhigh 0 cedar_lshi
xb1 launchb 0 in1b vlow vhigh 0 cedar_lshi
xb2 launchb 0 in2b vlow vhigh 0 cedar_lshi
xb3 launchb 0 in3b vlow vhigh 0 cedar_lshi
xbr launchb vlow inrb vlow vhigh 0 cedar_lshi
xc2 in0b in1b in2b in3b inrb vlow vhigh vhigh vhigh rst s0sb rsb ck1b ck2b finb vlow 0 cedar_core
xegb s0sb rsb en finb launchb vlow 0 cedar_edgegen
xu1b ck1b ck1hb vlow vdd 0 cedar_lsup
xu2b ck2b ck2hb vlow vdd 0 cedar_lsup
xufb finb finhb vlow vdd 0 cedar_lsup
.control
set num_threads=1
save v(vct0a) v(fina) v(launcha) v(s0sb) v(rsb) v(vlow_s)
stop when v(fina) > 0.9
tran 10p 600n 0 50p
let vl2 = v(vlow_s)[0] / 2
meas tran vfinish_v find v(vct0a) when v(fina)=vl2 td=3n rise=1
meas tran t_s0_r when v(s0sb)=vl2 td=5n rise=1
meas tran t_r_r when v(rsb)=vl2 td=5n rise=1
meas tran t_s0_f when v(s0sb)=vl2 td=5n fall=1
meas tran t_r_f when v(rsb)=vl2 td=5n fall=1
let skew_rise_ps = (t_s0_r - t_r_r) * 1e12
let skew_fall_ps = (t_s0_f - t_r_f) * 1e12
print skew_rise_ps skew_fall_ps
.endc
.end

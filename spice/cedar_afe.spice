* cedar_afe: everything analog of CEDAR, between the sensor pins and the logic (architecture, Blocks).
* Hand-written level above the leaves. Ports:
*   vdd vhigh vlow vss     logic rail (1.62-1.98 V), precharge and launch rail (1.6 V), race rail (1.1 V), ground
*   ina inb                sensor pins
*   pre sa sb sr sd ga gb rng en rstc   controls from cedar_ctrl, VDD level
*   ckm ck1 ck2 fin        every fourth fine loop cycle (the prescaler's carry) or every 4x cycle of a
*                          coarse run before its handover, rising and falling decisions, finish: to
*                          cedar_ctrl, VDD level
*   p0 p1                  the prescaler's two bits (loop cycles mod 4), VDD level, low while RSTC is low
*   vct0                   slice 0's supply, brought out for the benches' probes only
* cedar_core, the drawn race core, is not included here: every bench gets it from signoff, extracted
* from its layout (capacitance only; signoff/cedar.toml), or includes its schematic itself.
.subckt cedar_afe vdd vhigh vlow vss ina inb pre sa sb sr sd ga gb rng en rstc ckm ck1 ck2 fin p0 p1 vct0
* A kit buffer on every control from the logic: the logic's own output stage, as placed.
xbpre pre vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbsa sa vss vss vdd vdd sa_b sky130_fd_sc_hd__buf_2
xbsb sb vss vss vdd vdd sb_b sky130_fd_sc_hd__buf_2
xbsr sr vss vss vdd vdd sr_b sky130_fd_sc_hd__buf_2
xbsd sd vss vss vdd vdd sd_b sky130_fd_sc_hd__buf_2
xbga ga vss vss vdd vdd ga_b sky130_fd_sc_hd__buf_2
xbgb gb vss vss vdd vdd gb_b sky130_fd_sc_hd__buf_2
xbrng rng vss vss vdd vdd rng_b sky130_fd_sc_hd__buf_2
xben en vss vss vdd vdd en_b sky130_fd_sc_hd__buf_2
xbrst rstc vss vss vdd vdd rst_b sky130_fd_sc_hd__buf_2
* Controls of the race move to VLOW; the mux takes VDD-level controls into its own VHIGH drivers.
xden en_b en_l vlow vss cedar_lsdn
xdrng rng_b rng_l vlow vss cedar_lsdn
xdrst rst_b rst_l vlow vss cedar_lsdn
* The prescaler's clear: its own down-shifter from PRE, so that it clears with the counters and holds
* from Finish through DONE, never with the comparators' clear (review of the energy work, ER1).
xdpre pre_b pre_l vlow vss cedar_lsdn
xmux vct0 vct1 vct2 vct3 vhigh ina inb cref dum pre_b sa_b sb_b sr_b sd_b ga_b gb_b rng_b vss cedar_mux
xcref cref vss cedar_cref
* Five identical launch shifters: slices 0 and the reference always, slices 1-3 in a coarse run's
* 4x cycles, before its handover (en4, from cedar_hov below).
xl0 launch vlow in0 vlow vhigh vss cedar_lshi
xl1 launch en4 in1 vlow vhigh vss cedar_lshi
xl2 launch en4 in2 vlow vhigh vss cedar_lshi
xl3 launch en4 in3 vlow vhigh vss cedar_lshi
xlr launch vlow inr vlow vhigh vss cedar_lshi
xeg s0s rs en_l fin_l launch vlow vss cedar_edgegen
xcore in0 in1 in2 in3 inr vct0 vct1 vct2 vct3 rst_l s0s rs ck1_l ck2_l fin_l vlow vss cedar_core
* Counting at VLOW (architecture, "Energy, second design", E1): the prescaler divides the loop's
* cycles by four on the launch node; its carry goes up as CKM (the logic's DMAIN_hi counts it), and
* its two bits, gated by the comparators' clear (high outside RUN and from one CLK before DONE), go
* up only when the logic reads them: DMAIN = 4 DMAIN_hi + P. It is cleared in PRECHARGE and, in a
* coarse run, until the handover (pclr, from cedar_hov below).
xpscl launch pclr rst_l q0_l q1_l co_l vlow vss cedar_pscl
xup0 q0_l p0 vlow vdd vss cedar_lsup
xup1 q1_l p1 vlow vdd vss cedar_lsup
* Up to the logic: CKM (the prescaler's carry, or each 4x cycle: cedar_hov) and the three decisions.
xum ckm_l ckm vlow vdd vss cedar_lsup
xu1 ck1_l ck1 vlow vdd vss cedar_lsup
xu2 ck2_l ck2 vlow vdd vss cedar_lsup
xuf fin_l fin vlow vdd vss cedar_lsup
* The coarse range's handover (architecture, "Risks and fallbacks"): a coarse run starts with 4x
* cycles (slices 0-3), each counted as four fine cycles (CKM once a cycle, the prescaler held clear),
* and hands over to slice 0 alone once the reference leads slice 0's output delayed by three finish
* delays (D_h, about 65 mV above the balance point at tt): its last cycles, and every comparison the
* counters take, are fine ones, so the coarse code is a code in fine units with the fine step. The
* handover's decision needs no matching (any point well above the balance point gives the same code,
* the 4x cycles being counted exactly), so it sits here, outside the drawn core, on s0s and rs gated
* by cedar_hov (equal loads: one gate pair each); in the fine range, after the handover and in the
* offset conversion (SD: no 4x cycle at all) the gates hold it still. cedar_hov latches the decision
* until PRE, gates the launch of slices 1-3 (en4), holds the prescaler clear before the handover
* (pclr) and gives CKM.
xdsd sd_b sd_l vlow vss cedar_lsdn
xhov s0s rs hq rng_l sd_l pre_l launch co_l sg rg en4 pclr ckm_l vlow vss cedar_hov
xhd1 sg hd1 vlow vss cedar_fdly
xhd2 hd1 hd2 vlow vss cedar_fdly
xhd3 hd2 s0d vlow vss cedar_fdly
xdh s0d rg rst_l hq vlow vss cedar_dcomp
* VLOW decoupling, 20 pF or more of kit MIM (architecture, Domains): 4 units of 50 x 50 um.
xdec0 vlow vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xdec1 vlow vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xdec2 vlow vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
xdec3 vlow vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50
* Estimated wire loads of this level (the drawn core carries its own wiring, extracted):
* each VCTk from the core's edge to its mux legs, about 65 um at 0.2 fF/um: 13 fF (2.5 x 2.5 um MIM,
* 12.5 fF); s0s and rs from the core's edge to the edge generator beside it, about 30 um at
* 0.16 fF/um: 5 fF (1.6 x 1.6 um MIM; the handover's gates sit beside the edge generator, at the same
* wires' ends); the dummy node (its legs only reach it): 10 fF.
xw0 vct0 vss sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
xw1 vct1 vss sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
xw2 vct2 vss sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
xw3 vct3 vss sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
xws s0s vss sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
xwr rs vss sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6
xwdum dum vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
.ends cedar_afe

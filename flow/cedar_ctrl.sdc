# cedar_ctrl: constraints for the stock flow (flow/config.mk) and for the slack measurement
# (flow/cedar_sta.tcl). Names are ports and leaf pins of the flat netlist.
#
# Clocks (rtl/cedar_ctrl.sv, header):
#   clk        CLK, 32 MHz from the SoC.
#   gclk, tclk CLK behind the kit clock gates u_cg and u_cg_to.
#   ckm, ck1, ck2, fin   the race's CKM, CK1, CK2 and FIN, asynchronous to CLK. One loop cycle is
#              about 4.6 ns at typical, 8.2 ns at slow and 3 ns at fast; the shortest, 3 ns, is
#              used at every corner for CK1, CK2 and FIN. CKM is the prescaler's carry (lever E1,
#              NOT bit1 of a divide-by-four): one cycle every four loop cycles, high for two and low
#              for two, so 12 ns with a 50 % duty. FIN is a pulse of about 1 ns, given 3 ns.
#   P0, P1     the prescaler's bits: quasi-static while read. They are 0 while RSTC is low and
#              change only a few ns (at most about 3 ns at slow) after RSTC rises, which a gclk edge
#              raises one CLK before DONE; they feed only the CODE and ERR arithmetic, gated by
#              DONE. Timed as inputs launched by that CLK edge with a third of a period of delay
#              (RSTC's clock-to-output, the down-shifter, the read gate and the up-shifters, with
#              room), so each path from them to CODE and ERR fits in the CLK that follows.
#   ripple bits  each bit of a ripple counter clocks the next bit: a generated clock on each bit's
#              output, so that its toggle loop, the next bit and what the bits feed are timed.
#              Only where ::cedar_ripple_clocks is 1 (flow/cedar_sta.tcl, one corner loaded):
#              in the flow's session of two corners, OpenSTA gave a generated clock behind a
#              register the slow corner's latency at the fast corner too, and the flow repaired
#              hold misses of up to 7 ns that do not exist (Design failures, F22).
#   ovf_hit    the overflow comparator clocks ovf_q: the clocks of DMAIN's bits reach it through
#              the comparator; ovf_q's D is a constant, so only its crossings are timed.

set cedar_period      31.25   ;# CLK, 32 MHz
set cedar_race_period 3.0     ;# one loop cycle at the fast corner, the shortest of the three
set cedar_ckm_period  12.0    ;# CKM: the prescaler's carry, a fourth of the loop's rate
set cedar_fin_width   1.0     ;# FIN pulse
set cedar_io_pct      0.2     ;# the SoC's share of a CLK period at each port
# (Names start with cedar_: this file is sourced at the top level of the flow's scripts.)

# The output pin of the single register whose name matches $pattern (an error otherwise, so that
# a renamed register is seen and not left untimed).
proc cedar_ff_out { pattern } {
  set cells [get_cells -quiet $pattern]
  if { [llength $cells] != 1 } {
    error "cedar_ctrl.sdc: [llength $cells] registers match $pattern (expected 1)"
  }
  set pins [get_pins -of_objects $cells -filter "lib_pin_name == Q"]
  if { [llength $pins] != 1 } {
    error "cedar_ctrl.sdc: no single output Q on [get_full_name $cells]"
  }
  return $pins
}

# ------------------------------------------------------------------ clocks
create_clock -name clk -period $cedar_period [get_ports CLK]
# The clock gates' CLK to GCLK arc is an AND with the latched enable: combinational.
create_generated_clock -name gclk -source [get_ports CLK] -combinational [get_pins u_cg/GCLK]
create_generated_clock -name tclk -source [get_ports CLK] -combinational [get_pins u_cg_to/GCLK]

create_clock -name ckm -period $cedar_ckm_period \
  -waveform [list 0 [expr {$cedar_ckm_period / 2}]] [get_ports CKM]
foreach {cedar_clk cedar_port} {ck1 CK1 ck2 CK2} {
  create_clock -name $cedar_clk -period $cedar_race_period \
    -waveform [list 0 [expr {$cedar_race_period / 2}]] [get_ports $cedar_port]
}
create_clock -name fin -period $cedar_race_period -waveform [list 0 $cedar_fin_width] \
  [get_ports FIN]

# Ripple counters (rtl/cedar_ripple.sv): bit 0 toggles on its clock's rising edge (divide by 2),
# bit i on the falling edge of bit i-1 (edges 2, 4, 6 of the bit before it). Each bit's source is
# the pin where its master clock is defined (the port or clock gate, then the bit before it):
# with -source on the register's own clock pin, OpenSTA never finished a timing update.
# Returns the names of the clocks it made.
proc cedar_make_ripple_clocks { inst src width } {
  set names {}
  for { set i 0 } { $i < $width } { incr i } {
    set name "${inst}_q${i}"
    set q [cedar_ff_out "${inst}.g_bit?${i}?.b*"]
    if { $i == 0 } {
      create_generated_clock -name $name -source $src -divide_by 2 $q
    } else {
      create_generated_clock -name $name -source $src -edges {2 4 6} $q
    }
    set src $q
    lappend names $name
  }
  return $names
}

# Families of clocks that keep their phase: CLK's, and each race clock's.
set cedar_family(clk) {clk gclk tclk}
set cedar_family(ckm) {ckm}
set cedar_family(ck1) {ck1}
set cedar_family(ck2) {ck2}
set cedar_family(fin) {fin}
if { [info exists ::cedar_ripple_clocks] && $::cedar_ripple_clocks } {
  lappend cedar_family(ckm) {*}[cedar_make_ripple_clocks u_dmain [get_ports CKM] 8]
  lappend cedar_family(ck1) {*}[cedar_make_ripple_clocks u_dsub1 [get_ports CK1] 10]
  lappend cedar_family(ck2) {*}[cedar_make_ripple_clocks u_dsub2 [get_ports CK2] 10]
  lappend cedar_family(clk) {*}[cedar_make_ripple_clocks u_pc [get_pins u_cg/GCLK] 4]
  lappend cedar_family(clk) {*}[cedar_make_ripple_clocks u_to [get_pins u_cg_to/GCLK] 10]
}
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------ ports
# SoC side: START, RANGE, SEL and RST_N come from registers on CLK; CODE, DONE, OVF and ERR go to
# registers on CLK. The analog side's controls (PRE, SA ... RSTC) are timed against CLK too.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay  -clock clk -max [expr {$cedar_io_pct * $cedar_period}] \
  [get_ports {RST_N START RANGE SEL[*]}]
set_input_delay  -clock clk -min 0 [get_ports {RST_N START RANGE SEL[*]}]
set_input_delay  -clock clk -max [expr {$cedar_period / 3}] [get_ports {P0 P1}]
set_input_delay  -clock clk -min 0 [get_ports {P0 P1}]
set_output_delay -clock clk -max [expr {$cedar_io_pct * $cedar_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# ------------------------------------------------------------------ crossings
# Between CLK's clocks and each race clock (with the ripple bits each one clocks): the FIN and
# OVF flags into the wake synchroniser and the clock gate's enable, the counters into CODE and
# ERR (quiet by then: read in DONE), and the clear (RST_N, p_q) into the race's registers (quiet:
# released before the race starts). Each keeps a bound of one CLK period; hold is not checked.
foreach cedar_race {ckm ck1 ck2 fin} {
  set_max_delay $cedar_period -ignore_clock_latency \
    -from [get_clocks $cedar_family($cedar_race)] -to [get_clocks $cedar_family(clk)]
  set_max_delay $cedar_period -ignore_clock_latency \
    -from [get_clocks $cedar_family(clk)] -to [get_clocks $cedar_family($cedar_race)]
  set_false_path -hold \
    -from [get_clocks $cedar_family($cedar_race)] -to [get_clocks $cedar_family(clk)]
  set_false_path -hold \
    -from [get_clocks $cedar_family(clk)] -to [get_clocks $cedar_family($cedar_race)]
}

# Removal at the ripple counters' followers. The precharge counter's clear (pc_clr_n = RST_N & p_q)
# and the watchdog's (clr_n = RST_N & ~p_q) are released with every bit at 0. Bits 1 and up are
# clocked by the bit before them, which is still 0 at the release and first falls two gclk or
# tclk edges later: no clock edge comes near the release. (Bit 0's removal check, on gclk or
# tclk, stays.) OpenSTA, which knows nothing of the clear, times each follower against an edge
# of the bit before it that comes right after the release.
proc cedar_follower_clears { inst } {
  set pins {}
  foreach cell [get_cells "${inst}.g_bit*"] {
    if { ![string match "${inst}.g_bit?0?.*" [get_full_name $cell]] } {
      lappend pins {*}[get_pins -of_objects $cell -filter "lib_pin_name == RESET_B"]
    }
  }
  return $pins
}
set_false_path -hold -to [cedar_follower_clears u_pc]
set_false_path -hold -to [cedar_follower_clears u_to]

# ------------------------------------------------------------------ derate
# 5% early and late on every cell and net delay, clock and data: the flow repairs against the
# same derate that the slack measurement (flow/cedar_sta.tcl) applies.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

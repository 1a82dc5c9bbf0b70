* lsup: delay of cedar_lsup (VLOW pulse in, VDD-level out) at VDD {vdd}, 1.57 V and 2.03 V
* The input is a VLOW-level pulse with 150 ps edges through 200 ohm: a 5 ns pulse for the delays,
* then a 0.8 ns pulse that must pass (its output width is printed). The output drives 5 fF
* (a counter flop's clock pin, 1.8 fF for dfxtp_1, and about 20 um of wire). Delays are 50 % of VLOW in to 50 % of VDD out.
* tpd_lh_ps and tpd_hl_ps are the worst over the three supplies; each supply is printed too.
* Energy a pulse (VDD and VLOW) is taken over the 0.8 ns pulse, 11.5-16 ns.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/cells/cedar_lsup.spice
.param vdd=1.8 vhigh=1.6 vlow=1.1

vds vds 0 {vdd}
rd vds vd 1
vls vls 0 {vlow}
rl vls vl 1
vin ins 0 pwl(0 0 2n 0 2.15n {vlow} 7n {vlow} 7.15n 0 12n 0 12.15n {vlow} 12.8n {vlow} 12.95n 0)
rin ins in 200
X1 in out vl vd 0 cedar_lsup
cl out 0 5f

.control
set num_threads=1
save in out vds#branch vls#branch
let wlh = 0
let whl = 0
foreach sup 0 1.57 2.03
  if $sup > 0
    alterparam vdd = $sup
    reset
  end
  tran 10p 18n
  let vh = vecmax(v(out))
  meas tran tlh TRIG v(in) VAL=0.55 RISE=1 TARG v(out) VAL=$&vh/2 RISE=1
  meas tran thl TRIG v(in) VAL=0.55 FALL=1 TARG v(out) VAL=$&vh/2 FALL=1
  meas tran pw TRIG v(out) VAL=$&vh/2 RISE=2 TARG v(out) VAL=$&vh/2 FALL=2
  meas tran qdd INTEG vds#branch FROM=11.5n TO=16n
  meas tran qll INTEG vls#branch FROM=11.5n TO=16n
  let lh = tlh*1e12
  let hl = thl*1e12
  let pwo = pw*1e12
  let edd = -qdd*vh*1e15
  let ell = -qll*1.1*1e15
  if $sup = 1.57
    echo "tpd_lh_1v57_ps = $&lh"
    echo "tpd_hl_1v57_ps = $&hl"
    echo "pw_0n8_1v57_ps = $&pwo"
  end
  if $sup = 2.03
    echo "tpd_lh_2v03_ps = $&lh"
    echo "tpd_hl_2v03_ps = $&hl"
    echo "pw_0n8_2v03_ps = $&pwo"
  end
  if $sup = 0
    echo "tpd_lh_typ_ps = $&lh"
    echo "tpd_hl_typ_ps = $&hl"
    echo "pw_0n8_typ_ps = $&pwo"
    echo "e_vdd_pulse_fj = $&edd"
    echo "e_vlow_pulse_fj = $&ell"
  end
  if lh > wlh
    let wlh = lh
  end
  if hl > whl
    let whl = hl
  end
end
echo "tpd_lh_ps = $&wlh"
echo "tpd_hl_ps = $&whl"
.endc
.end

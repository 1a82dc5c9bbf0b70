# Crossings

These figures are of the schematic core, from before the converter was judged on its extracted
core; benches/extra/ now takes the extracted core, and the run has not been repeated with it
(signoff/pending).

`make crossings` (benches/extra/crossings.toml): the cal bench, the finish bench and the block
benches that have a VDD supply, once, outside CI, at the crossings that the ranges allow beyond the
specification's three corners (VHIGH 1.6 V and VLOW 1.1 V at each), schematic. Run on this machine
on 2026-12-23 with the design of commit 5694389 (`signoff sim benches/extra/crossings.toml cal
finish droop mux_ron mux_cap lsup lsdn dcomp edgegen --corner ... --samples 0 -j 3`). The run
finished whole; its figures are in build/crossings (not committed).

| crossing | process, temp, VDD, passives | Doff | Dref | 5 pF, % | 15 pF, % | 20 pF, % | 10 pF START to DONE, us |
|---|---|---|---|---|---|---|---|
| ss_cold_vddhi | ss, 0 C, 1.98 V, high | 24 | 323 | +0.70 | +0.70 | +0.51 | 2.03 |
| ff_hot_vddlo | ff, 70 C, 1.62 V, low | 22 | 241 | +0.83 | +0.02 | +0.42 | 0.78 |
| ss_hot_vddlo | ss, 70 C, 1.62 V, high | 23 | 312 | -0.48 | -0.22 | -0.29 | 1.50 |
| ss_rc_low | ss, 0 C, 1.62 V, low | 23 | 259 | +0.30 | -0.20 | -0.26 | 1.66 |
| ff_rc_high | ff, 70 C, 1.98 V, high | 22 | 301 | +0.67 | +0.40 | +0.47 | 0.91 |

The finish bench (2 pF) read VCT0 at Finish of 1.059-1.087 V at the five crossings (row 1.0-1.1 V;
highest at ss_cold_vddhi). Block benches, the figures that stand out: the comparator (dcomp)
resolves 3 ps at ss_cold_vddhi and ss_rc_low (budget 2 ps) and 1 ps at the two ff crossings; at
ss_hot_vddlo its bench counted a runt at every skew where b leads (0.1 to 10 ps) and found no
resolution. Examined afterwards (doc/failures.md F14): the bench's single 10 % threshold counted
the up-shifter's 9 mV kick on q's falling edge as a second pulse. With a pulse counted from below
5 % the bench reads, at that crossing alone (`signoff sim benches/extra/crossings.toml dcomp
--corner ss_hot_vddlo`, schematic, the comparator of this build), runts 0, tie_runts 0 and
resolution 3 ps (budget 2, as at slow: dcomp_budgets on signoff/pending). The up-shifter (lsup)
stays within 117-263 ps; the down-shifter (lsdn) within 175-727 ps.

Review of the first cut, RV14 (5 pF at +2.14% at ff, 70 C, VDD 1.62 V in the first cut): +0.83% now,
against -0.43% at the fast corner (ff, 70 C, 1.98 V) in CI's run. Between the crossings the errors
move by about a code either way with VDD, with no common sign (ss at 0 C reads +1.38% at 1.62 V and
+0.70% at 1.98 V; ss at 70 C and 1.62 V reads -0.48%), which is the size of the solver's own error
on a conversion at the default tolerance (doc/failures.md F12). Not run at the crossings: fdly,
loop, cref, mux_leak and lshi, which have no VDD supply (signoff refuses a deck that never uses the
corner's {vdd}).

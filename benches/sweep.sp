* sweep: one reading away from the calibration points, for `make sweep` (outside CI; no row reads it)
* Review of the first cut, RV6: no reading is checked only at the calibration points.
* tools/cedar_sweep.py runs this deck once a capacitance, side by side: the sensor (param csens) sits
* on pin A behind its 10 ohm for the whole run, as in the ratio bench, and the SoC side's list is the
* demo's (list 5: offset, reference, A in the fine range) or the coarse one (list 6: offset,
* reference, the coarse offset, A in the coarse range). A switched sensor, as in the cal bench, does
* not converge at reltol 1e-4 where a discharged capacitor meets the pin (doc/failures.md F31), and
* the cal bench keeps its own deck: at the default tolerance a change of a deck's text moves a
* conversion by a few codes (F29), so this deck solves at reltol 1e-4, as the ratio bench does.
* CREF is measured in the same deck, as the cal bench does.
* The body (supplies, the sensor behind rsens, CREF's step, the SoC side, the transient and the
* table) is benches/reading.inc, which the bottom-of-range decks share; tools/cedar_sweep.py sets
* csens and list a run after these defaults.
.param csens=8p rsens=10 list=5
.include reading.inc
.end

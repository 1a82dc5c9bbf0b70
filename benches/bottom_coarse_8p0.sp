* bottom_coarse_8p0: 8.0 pF in the coarse range behind 20 ohm, the bottom of the range (row read_coarse_8p0)
* Issue "Readings just above the bottom of each range miss 1.5 %": the sensor behind twice the pin's
* resistance. List 6: offset, reference, the coarse offset, A coarse; stitched with K_SLOPE.
* tools/cedar_post.py reading_coarse prints the codes, cref_pf, k_slope, c_pf and err_pct.
.param csens=8.0p rsens=20 list=6
.include reading.inc
.end

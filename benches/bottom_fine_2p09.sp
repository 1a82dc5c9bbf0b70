* bottom_fine_2p09: 2.09 pF in the fine range behind 10 ohm, just above the bottom of the range (row read_fine_2p09)
* Issue "Readings just above the bottom of each range miss 1.5 %": 2.0 pF sits at the top of a code,
* 2.09 pF does not (one fine code is about 0.065 pF). List 5: offset, reference, A fine.
* tools/cedar_post.py reading_fine prints the codes, cref_pf, c_pf and err_pct.
.param csens=2.09p rsens=10 list=5
.include reading.inc
.end

* bottom_coarse_8p15: 8.15 pF in the coarse range behind 10 ohm, just above the bottom of the range (row read_coarse_8p15)
* Issue "Readings just above the bottom of each range miss 1.5 %": 8.0 pF sits at the top of a coarse
* code, 8.15 pF does not (one stitched coarse code is about 0.26 pF).
* List 6 as bottom_coarse_8p0; tools/cedar_post.py reading_coarse gives its figures.
.param csens=8.15p rsens=10 list=6
.include reading.inc
.end

// cedar_pkg: the constants of cedar_ctrl, kept once.
package cedar_pkg;

  // Counter widths. DMAIN stops near its OVF threshold (EN drops), and DSUB1, DSUB2 count
  // at most one comparison a loop cycle, so 10 bits (1023) hold every count.
  localparam int CNT_W  = 10;
  localparam int CODE_W = 13;                    // CODE = 2*DMAIN - (DSUB1 + DSUB2), 0..8191
  localparam int CODE_MAX = (1 << CODE_W) - 1;   // saturated value, also the OVF code

  // Over-range: OVF when DMAIN passes (exceeds) the threshold of the range.
  // Provisional: from one typical transistor run of the slice, about 18.5 codes a pF fine and
  // 4x fewer coarse, about 2 codes a DMAIN count. Fine 560 is about 60 pF, coarse 420 about
  // 180 pF. To be revised from the model's tables.
  localparam int OVF_FINE   = 560;
  localparam int OVF_COARSE = 420;

  // Shorted pin: FIN with DMAIN below this is an error.
  localparam int DMAIN_MIN = 4;

  // Precharge length in CLK periods (precharge settling: 40 pF in 6 CLK, 120 pF in 16 CLK).
  localparam int PRE_FINE   = 6;
  localparam int PRE_COARSE = 16;
  localparam int PRE_W      = 4;                 // precharge counter bits (counts to 15)

  // Watchdog: RUN longer than this many CLK periods is a missing VHIGH. A power of two, since
  // the timeout is the top bit of a ripple counter.
  localparam int WATCHDOG = 512;
  localparam int TO_W     = $clog2(WATCHDOG) + 1;

  // Fine-to-coarse stitching constant, published for the SoC only (the logic does not use it,
  // hence the lint waiver).
  /* verilator lint_off UNUSEDPARAM */
  // PROVISIONAL: an estimate of the unquantised typical ratio from two typical transistor runs of the
  // ratio bench (20 pF on pin A, SEL 5, schematic; signoff run of commits ffa3bc2 and 7f97b53, tt):
  // the fine code was 352 in both, the coarse code 91 with a 0.2 ns step cap and 92 with 2 ns, so the
  // coarse code lies on a tie near 91.5: 352 / 91.5 = 3.847. The model's unquantised typical ratio
  // (`make range-ratio`, not built yet) replaces it. Raw codes include each range's offset, so this is
  // the ratio the range_ratio row reads, not a slope for stitching (second review, case 3).
  localparam real RANGE_RATIO = 3.847;
  // The same in unsigned Q4.16 fixed point, for an SoC that wants an integer.
  localparam int  RANGE_RATIO_Q16 = 252117;      // round(3.847 * 65536)
  /* verilator lint_on UNUSEDPARAM */

endpackage

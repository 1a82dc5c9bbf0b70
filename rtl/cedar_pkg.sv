// cedar_pkg: the constants of cedar_ctrl, kept once.
package cedar_pkg;

  // Counter widths. DMAIN stops near its OVF threshold (EN drops), and DSUB1, DSUB2 count
  // at most one comparison a loop cycle, so 10 bits (1023) hold every count.
  localparam int CNT_W  = 10;
  localparam int CODE_W = 13;                    // CODE = 2*DMAIN - (DSUB1 + DSUB2), 0..8191
  localparam int CODE_MAX = (1 << CODE_W) - 1;   // saturated value, also the OVF code

  // Over-range: OVF when DMAIN passes (exceeds) the threshold of the range.
  // From the typical transistor run at the finer step (energy bench, tt, schematic, signoff run of
  // the commit that set them): DMAIN counted 14 loop cycles in the offset run and 151 for 10 pF on
  // pin A, 13.7 a pF fine; the coarse range draws four slices' charge, 3.43 a pF. Fine 60 pF:
  // 14 + 13.7 x 60 = 836; coarse 180 pF: 14 + 3.43 x 180 = 631. The model (next issue) revises them.
  localparam int OVF_FINE   = 836;
  localparam int OVF_COARSE = 631;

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
  // The typical transistor ratio at 20 pF, set once at the finer step and not moved after (review of
  // the first cut, RV12): the ratio bench at tt (20 pF on pin A, SEL 5, schematic; signoff run of
  // commit 75edae8 on this machine) read 542 fine and 148 coarse: 542 / 148 = 3.662. Raw codes
  // include each range's offset, so this is the ratio the range_ratio row reads, not a slope for
  // stitching (second review, case 3); the slope ratio K comes from the model (next issue).
  localparam real RANGE_RATIO = 3.662;
  // The same in unsigned Q4.16 fixed point, for an SoC that wants an integer.
  localparam int  RANGE_RATIO_Q16 = 239993;      // round(3.662 * 65536)
  /* verilator lint_on UNUSEDPARAM */

endpackage

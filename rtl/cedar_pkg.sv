// cedar_pkg: the constants of cedar_ctrl, kept once.
package cedar_pkg;

  // Counter widths. DMAIN stops near its OVF threshold (EN drops), and DSUB1, DSUB2 count
  // at most one comparison a loop cycle, so 10 bits (1023) hold every count.
  localparam int CNT_W  = 10;
  localparam int CODE_W = 13;                    // CODE = 2*DMAIN - (DSUB1 + DSUB2), 0..8191
  localparam int CODE_MAX = (1 << CODE_W) - 1;   // saturated value, also the OVF code

  // Over-range: OVF when DMAIN passes (exceeds) the threshold of the range.
  // From the typical run of the converter as drawn (energy bench, tt, the race core extracted from
  // its layout, the leaves around it schematic; `signoff sim signoff/cedar.toml energy --corner tt`
  // of the commit that set them, CKM counted in its record): DMAIN counted 9 loop cycles in the
  // offset run and 94 for 10 pF on pin A, 8.5 a pF fine; the coarse range draws four slices'
  // charge, 2.125 a pF. Fine 60 pF: 9 + 8.5 x 60 = 519; coarse 180 pF: 9 + 2.125 x 180 = 392.
  // (On the schematic core they were 836 and 631.) The model (next issue) revises them.
  localparam int OVF_FINE   = 519;
  localparam int OVF_COARSE = 392;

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
  // The typical transistor ratio at 20 pF of the converter as drawn, set once on the extracted core
  // and not moved after (review of the drawn core, RV17; it was 3.662 on the schematic core): the
  // ratio bench at tt (20 pF on pin A, SEL 5; the race core extracted from its layout, the leaves
  // around it schematic; `signoff sim signoff/cedar.toml ratio --corner tt` of the commit that set
  // it, on this machine) read 318 fine and 87 coarse: 318 / 87 = 3.655. Raw codes include each
  // range's offset, so this is the ratio the range_ratio row reads, not a slope for stitching
  // (second review, case 3); the slope ratio K comes from the model (next issue).
  localparam real RANGE_RATIO = 3.655;
  // The same in unsigned Q4.16 fixed point, for an SoC that wants an integer.
  localparam int  RANGE_RATIO_Q16 = 239534;      // round(3.655 * 65536)
  /* verilator lint_on UNUSEDPARAM */

endpackage

// cedar_pkg: the constants of cedar_ctrl, kept once.
package cedar_pkg;

  // Counter widths. DSUB1 and DSUB2 count at most one comparison a loop cycle, and the loop stops
  // at DMAIN's OVF threshold (EN drops), at most 1484 fine cycles (coarse), so 11 bits (2047) hold
  // every count.
  localparam int CNT_W  = 11;
  localparam int CODE_W = 13;                    // CODE = 2*DMAIN - (DSUB1 + DSUB2), 0..8191
  localparam int CODE_MAX = (1 << CODE_W) - 1;   // saturated value, also the OVF code

  // DMAIN in two parts (architecture, Energy, second design, lever E1): the prescaler cedar_pscl at
  // VLOW counts loop cycles modulo 4 and shows them on P1:P0 while RSTC is high; its carry comes
  // in on CKM (one rising edge a fourth loop cycle, at its wrap 3 -> 0) and clocks DMAIN_hi here:
  //   DMAIN = PSCL_DIV * DMAIN_hi + {P1, P0}.
  // DMAIN counts fine loop cycles in both ranges. A coarse run starts with 4x cycles (slices 0-3
  // launched: four times the charge); until the handover to slice 0 alone (cedar_hov at VLOW) the
  // prescaler is held clear and CKM rises once a loop cycle, so each 4x cycle adds PSCL_DIV = 4 to
  // DMAIN, as four fine cycles would. DMAIN_hi stops at its OVF threshold (at most OVF_COARSE_HI),
  // so 9 bits (511) hold it, and DMAIN takes 11.
  localparam int PSCL_W    = 2;
  localparam int PSCL_DIV  = 1 << PSCL_W;        // 4
  localparam int DMAIN_HI_W = 9;
  localparam int DMAIN_W    = DMAIN_HI_W + PSCL_W;

  // Over-range: OVF when DMAIN reaches the threshold of the range. The thresholds are the loop
  // cycles the behavioural model counts at 60 pF in the fine range and at 180 pF in the coarse
  // range (fine cycles, the 4x cycles before the handover as four each), at typical, on the
  // tables of the race core extracted from its layout (`make range-ratio`, model bench
  // model_coarse at tt, by hand on the circuits of 4e8e1d9; model/cedar.py, ovf_threshold). Only
  // DMAIN_hi is seen during the race, so each threshold is a multiple of PSCL_DIV:
  //   fine:   ovf_fine = 494 (495 before the handover's gates were added beside the edge
  //           generator: the model's tables moved by a loop cycle): DMAIN >= 496 = 4 x 124, kept.
  //   coarse: ovf_coarse = 1485: DMAIN > 1485, i.e. DMAIN >= 1486; the nearest multiple of four
  //           below is 1484 = 4 x 371: OVF two fine cycles sooner (0.13 % of the range's top).
  localparam int OVF_FINE_DM   = 496;            // OVF when DMAIN >= this, fine range
  localparam int OVF_COARSE_DM = 1484;           // OVF when DMAIN >= this, coarse range
  localparam int OVF_FINE_HI   = OVF_FINE_DM / PSCL_DIV;     // 124: DMAIN_hi >= this
  localparam int OVF_COARSE_HI = OVF_COARSE_DM / PSCL_DIV;

  // Shorted pin: FIN with DMAIN below this is an error. A multiple of PSCL_DIV, so the test is
  // exact on DMAIN_hi alone: DMAIN < 4 is DMAIN_hi == 0.
  localparam int DMAIN_MIN    = 4;
  localparam int DMAIN_MIN_HI = DMAIN_MIN / PSCL_DIV;        // 1: DMAIN_hi < this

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
  // RANGE_RATIO: the typical fine-to-coarse code ratio at 20 pF, offsets included, that the
  // range_ratio rows hold the other corners to (the specification's typical value). Set once from
  // the ratio bench's typical run at its own setting (20 pF on pin A, SEL 5; the race core
  // extracted from its layout, the leaves around it schematic; reltol 3e-4; `signoff sim
  // signoff/cedar.toml ratio --corner tt`, by hand on the circuits of 4e8e1d9, where the coarse
  // range hands over to slice 0 alone and counts fine cycles): 324 fine and 353 coarse,
  // 324 / 353 = 0.917847; with KLU, as the bench now solves, its typical run reads the same codes
  // (doc/failures.md F42). Not a slope for stitching: that is K_SLOPE below.
  localparam real RANGE_RATIO = 0.917847;
  // The same in unsigned Q4.16 fixed point, for an SoC that wants an integer.
  localparam int  RANGE_RATIO_Q16 = 60152;       // round(0.917847 * 65536)
  // The slope ratio K for stitching coarse readings to the fine calibration,
  //   C = CREF K (Dcoarse - Doff,coarse) / (Dref - Doff),
  // codes a pF fine over codes a pF coarse from the model's offset-free, unquantised codes at 8 and
  // 32 pF, at typical (second review, case 3; `make range-ratio`, model bench model_coarse at tt on
  // the extracted race's tables, by hand on the circuits of 4e8e1d9: k_slope = 0.99714; about 1, since
  // the coarse code counts fine cycles). Generated by that run, copied here by hand.
  localparam real K_SLOPE     = 0.99714;
  localparam int  K_SLOPE_Q16 = 65349;           // round(0.99714 * 65536)
  /* verilator lint_on UNUSEDPARAM */

endpackage

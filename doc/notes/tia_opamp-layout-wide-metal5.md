# Wide Metal5 at Cg7's upper plates

With DRC clean, `make rules` failed with 2 wide-spacing violations, both "Metal5 line wider than 10 um at {-65.5 43.01 -34.3 60.87}, 0.600 um from {-33.7 43.01 -2.5 60.87} over 17.860 um, less than 0.6 um". These are the bottom plates of Cg7's two upper units. The generator places them 0.6 um apart, which meets the rule exactly, and the kit's deck passed them. The rule script compares the gap as a floating-point difference with no tolerance, and -33.7 - (-34.3) comes out just under 0.6. The lower units did not show it because a metal5 bar already joined them into one shape.

The script now joins the bottom plates with a metal5 bar in every row, not only the lowest, which is harmless since the plates are one net. `make rules` then gave lu_b_worst_um = 6.475 and wide_space_violations = 0. The rule script was then mended: it now compares gaps and widths with a grain of 1e-6 um, below the 0.1 nm grid of its coordinates, and a tcltest case with a gap of exactly 0.6 um on float-inexact coordinates (tests/cases/rules/m1_wide_gap_exact.rects) passes. The bar between the plates stays.

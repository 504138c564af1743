# TopMetal1 between Cg5 and Cg7

The same run gave 2 violations of TM1.b (TopMetal1 space at least 1.64 um), at (-18.1, 23.1) and (-49.9, 23.1), one in each column. Cg7 was placed 0.3 um above Cg5, as the units inside an array are. A 2 x 2 array joins each column's top plates with a TopMetal1 strip that reaches 0.3 um beyond the plates, so Cg7's strip stood 1.1 um from Cg5's top plates. Cg7 now starts 0.9 um above Cg5, and the next run had no TM1.b violation.

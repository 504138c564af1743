# Range A phase margin at fast_hot with the first Rz

With Rz_B = 1.4 kOhm and Rz_X = 1.75 kOhm, chosen to give both branches the same Rz Cc and put the zero near 190 MHz, the closed-loop check in scratch (ideal 10 kOhm and 0.5 pF feedback) gave 57.6 degrees in range A at fast_hot and full scale, inside the 55 degree row but below the 60 degree budget. The wider Cc_X switch then took it to 56.2 degrees. The textbook placement assumes p3 = 1/(Rz C1) far above p2, but C1 is about 0.66 pF here (M6, the cascode drain, the pair drain and the switch), so a smaller Rz buys little.

Raising Rz moves the zero down and gives more lead at the crossover. Rz_B = 2.1 kOhm and Rz_X = 3.2 kOhm gave 62 degrees at fast_hot with the ideal feedback. The values that followed are in tia_opamp-corner-damping.md and tia_opamp-range-a-margin.md.

# Gate contacts below the metal1 area after the resize

The first DRC run of the resized core (`signoff run signoff/tia_opamp.toml --only drc`) gave 85 violations of M1.d (metal1 area at least 0.09 um2), for example at (25.89, 13.43) and (45.92, 28.98). At l=0.6 um the generator's gate contact carries a metal1 patch of 0.56 um x 0.16 um, which is 0.0896 um2. The pair's fingers are contacted one by one, and every contact without a via (the top ones of M2, the bottom ones of M1 and those of the dummies) stood alone at that size. The other case was Mrc, one finger at l=0.5 um, whose contact and via together came to 0.0886 um2. The first-cut pair at l=0.75 um and the joined gate strips of the other rows were never below the rule.

The script now grows the metal1 of each such contact by 0.2 um away from the diffusion (`gate_pad`), on every contact of the pair and on the gate of each one-finger row. That keeps 0.3 um to the guard ring. The next run had no M1.d violation.

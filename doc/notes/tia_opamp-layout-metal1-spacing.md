# Metal1 spacing at the replica and the hold switch

With the implant and area rules cleared, `signoff run signoff/tia_opamp.toml --only drc` left 6 violations of M1.b (metal1 space or notch at least 0.18 um), all at Mr and Mh.

- Mr's drain is tied to its gate contact by a metal1 bar. The via on the gate contact reaches 0.025 um below the bar, which left a 0.16 um notch between the via's metal1 and the drain stripe. The bar is now as tall as the via's metal1 (0.22 um).
- Mh is too narrow for tracks inside its diffusion, so its stripes are extended on metal1 down to tracks below it. The extension was drawn up to the diffusion top, 0.14 um below the gate contact, and the ring pushed down for those tracks was worked out with 0.15 um of via metal1 below the track, where the kit's via1 leaves 0.18 um. The extension now stops inside the contact's own metal1, and the ring clears the lowest via by the full 0.18 um.

After both changes the core had no DRC violation.

# Guard ring implant too close to the gate ends

The first DRC run of the drawn core (`signoff run signoff/tia_opamp.toml --only drc`) gave 246 violations of pSD.i (pSD enclosure of a PFET gate at least 0.30 um) and 33 of pSD.j (pSD at least 0.30 um from an NFET gate), all at the bottom ends of the gates. The rows are drawn with gate contacts on top only, and on the contactless side the kit's generator places the guard ring 0.40 um from the diffusion (ring centre), which leaves the ring's own implant edge about 0.22 um from the gate. With contacts on both sides, the generator's default, the ring sits 0.59 um from the diffusion and the rules hold.

The script now sets the ring there itself (`set_y_to_guard`, 0.35 um beyond the poly end, 0.53 um from the diffusion to the ring centre), which clears both rules and costs about 0.26 um per row.

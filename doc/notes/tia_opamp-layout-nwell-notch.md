# NWell notch beside M8

After M8 and Msp were put side by side, `signoff run signoff/tia_opamp.toml --only drc` gave one NW.b violation (NWell space or notch at least 0.62 um) at (-4.53, 7.05). The rectangle that closes the well up to the M5 row started from the top of the taller device, Msp (6 um fingers), and left 0.38 um between it and the shorter M8's own well. Each closing rectangle now starts from the lower of the tops in its row.

* Control pins of the IP, each from its own source through 1 kOhm. They start
* in range A with the DAC at zero; benches alter the sources. EN is driven by
* each bench itself, because the supply-ramp benches ramp it with VDD.
vrange1 range1_drive 0 0
rrange1 range1_drive RANGE1 1k
vrange0 range0_drive 0 0
rrange0 range0_drive RANGE0 1k
vdark5 dark5_drive 0 0
rdark5 dark5_drive DARK5 1k
vdark4 dark4_drive 0 0
rdark4 dark4_drive DARK4 1k
vdark3 dark3_drive 0 0
rdark3 dark3_drive DARK3 1k
vdark2 dark2_drive 0 0
rdark2 dark2_drive DARK2 1k
vdark1 dark1_drive 0 0
rdark1 dark1_drive DARK1 1k
vdark0 dark0_drive 0 0
rdark0 dark0_drive DARK0 1k

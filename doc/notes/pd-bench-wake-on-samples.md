# Wake read on the ADC's samples

The first pd bench read the wake as the last time OUT itself left a 5 mV band around its rest level. With the ADC clocked at 5 MHz, `signoff sim signoff/tia.toml pd --corner tt --schematic --samples 0` gave 24.9 us, the end of the run: OUT had rested within 1 mV about 2 us after EN rose, but the sampling switch's charge kicks OUT by 5 to 6 mV at every track edge, at rest too.

The ADC only sees OUT at the end of each track phase, so the bench now reads the 2 pF there (`scripts/pd_post.tcl`), as tran does for track. The same run gives 1.50 us. A run whose last sample is still outside the band reports the whole window after EN's rise (23.4 us) with wake_settled = 0, so a slow wake still gives a figure that misses the row instead of stopping the bench.

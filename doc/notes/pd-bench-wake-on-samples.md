# Wake read on the ADC's samples

The first pd bench read the wake as the last time OUT itself left a 5 mV band around its rest level. With the ADC clocked at 5 MHz, `signoff sim signoff/tia.toml pd --corner tt --schematic --samples 0` gave 24.9 us, the end of the run: OUT had rested within 1 mV about 2 us after EN rose, but the sampling switch's charge kicks OUT by 5 to 6 mV at every track edge, at rest too.

The ADC only sees OUT at the end of each track phase, so the bench now reads the 2 pF there, as tran does for track. The same run gave 1.50 us.

The wake now has a bench of its own, wake (`scripts/wake_post.tcl`), which starts from the operating point with EN low, as after a long power-down, and runs 12 us after EN's rise instead of the 23.5 us that a lower bound past the 20 us limit needed. The figure is taken only when at least the last ten samples (2 us) lie within the band. Otherwise the wake is not decided within the run and the bench fails, so a slow wake can never pass as a short one. The VCM filter's bypass timer, whose planted fault the old window was long enough to catch, is now judged by its own row in the pd bench (vcm_bypass).

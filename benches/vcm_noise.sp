vcm_noise: tia_bias and tia_vcmbuf, output noise at vcm and rest point

vdd_src VDD 0 {vdd}
xbias VDD 0 vbp vref 0 VDD ready_n tia_bias
xbuf VDD 0 vbp vref vcm vcm 0 byp tia_vcmbuf

* gates of the vbp consumers and the core + input
xcvbp vbp VDD cparasitic C=10p
xcload vcm 0 cparasitic C=0.3p

* .noise needs an AC source; this one drives nothing
vnoise_in nin 0 dc 0 ac 1

.control
op
let vref_v = v(vref)
let vcm_v = v(vcm)
let ibias_ua = -i(vdd_src)*1e6
print vref_v vcm_v ibias_ua

noise v(vcm) vnoise_in lin 1 1meg 1meg
setplot noise1
let vcm_noise_nv = onoise_spectrum*1e9
print vcm_noise_nv
.endc
.end

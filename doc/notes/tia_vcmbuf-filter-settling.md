# tia_vcmbuf: the vref filter could not both filter and settle

vref carries about 110 nV/rtHz at 1 MHz (MP1, MP3 and Rs of the bias, all times the string). Bringing that under the 15 nV/rtHz budget takes a pole near 25 kHz, and an RC filter that slow needs tens of microseconds to settle after power-up. A search over one- and two-section RC ladders with the corner spread of rhigh and cap_cmim (a factor of 2.75 in the time constants) found no passive filter that gave less than about 18 nV/rtHz at fast_hot and still settled within 10 us at slow_cold.

The filter is now 80 rhigh units (800 kOhm) and 8 pF, and a small NMOS (MS) shorts the resistor during start-up. Its gate comes from an inverter on a timer node that a 0.5u/20u PMOS on vbp charges into 0.6 pF. The timer only runs once the bias conducts, and MS opens 4 us (fast_hot) to 16 us (slow_cold) after that, when vref has settled. After a 1 us ramp vcm is within 5 mV of its final value 2.3 us (tt), 4.2 us (slow_cold) and 2.4 us (fast_hot) after VDD reaches 90%.

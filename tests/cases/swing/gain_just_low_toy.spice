* toy amplifier: the clip toy's levels behind a pole at 200 kHz, its differential gain ad at DC and ad/sqrt(1.25)
* at 100 kHz, so that 50 mV there gives 10.69 V peak to peak small-signal, just under twice the 5.4 V swing
.subckt amplifier inp inn outp outn vocm vdd vss
.param ad=119.5
Ediff diff 0 vol='ad * (v(inp) - v(inn))'
Rpole diff slow 1k
Cpole slow 0 795.7747p
Eoutp outp 0 vol='min(3.0, max(0.2, v(vocm) + v(slow)/2))'
Eoutn outn 0 vol='min(3.1, max(0.5, v(vocm) - v(slow)/2))'
.ends amplifier

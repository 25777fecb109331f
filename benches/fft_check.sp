* fft_check: a known cubic through the laser model, for the hand check of the FFT
* The drive is 30 mA plus x + a3 x^3, with x two tones of 6.5 mA at 200 and 210 MHz
* (26 mA peak to peak together). a3 = 31.56 /A2 puts the cubic's IM3, 3/4 a3 A^3, at
* -60 dBc. selmora.fft_check runs it in a folder of its own with MODEL, BIAS,
* AMPLITUDE, A3, OPTIONS and the TRANSIENT line filled in, and reads the optical output from 200 to
* 300 ns. The distortion-budget study runs the same deck with a3 = 0.

.include MODEL
OPTIONS

.param bias = BIAS
.param amplitude = AMPLITUDE
.param a3 = A3
.func tones(t) {amplitude * (sin(2 * pi * 200e6 * t) + sin(2 * pi * 210e6 * t))}

Bdrive 0 anode I = {bias} + tones(time) + {a3} * tones(time) * tones(time) * tones(time)
Xlaser anode 0 optical laser

.control
TRANSIENT
wrdata fft_check.txt v(optical)
.endc
.end

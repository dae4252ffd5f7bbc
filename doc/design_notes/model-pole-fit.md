# The fold pole from a sweep

The model read the fold node's pole from the transconductance's phase at 10 MHz against 1 MHz, as 10 MHz / tan(lag). That takes the phase at 1 MHz as zero, and it overstates the pole by about 10/9. At ss_cold and ratio 9 it gave 198 MHz.

The OTA run now sweeps the transconductance from 100 kHz to 2 GHz, and the model fits one pole, 1/h = 1 + j f / f_pole, by least squares on the imaginary part of 1/h at every point below the first one whose lag reaches 30 degrees. The same OTA then gives 177 to 179 MHz. Above about 100 MHz the phase falls faster than one pole allows while the magnitude barely drops, so the fit stops there. The loop's unity gain is near 20 MHz, well inside the band.

The pole matters more than its size suggests. In the transistor slot at ss_cold, scaling the old pole by 0.9 moved channel 4's error at ratio 7 from 119 to 112 uV, and channel 1's at ratio 11 from 203 to 186 uV, because the second pole makes the closed loop slightly underdamped and faster. The fitted pole lands on the transistor figures within a few microvolts at both slow corners.

The fit left the model about 20% pessimistic at tt and ff_hot (channel 4 at 14.3 and 19.4 uV of agreement in the model runs before the sign-off), where the lower comparison ratios sit furthest from the design point. It is within the 25 uV that we aim for, and within the 50 uV rows.

<!--
---------------------------------------------------------------------------
centring.md
Centring code 1111 between the Ron extremes
---------------------------------------------------------------------------
-->

# Centring of the cascade

## 1. Failure

Each cell was centred on its own, but the first whole sign-off run showed code 1111 at +0.004 dB at ss_cold, -0.070 dB at tt, -0.245 dB at ss_hot and -0.299 dB at ff_hot (step error at 3.1 GHz, function bench). The summed Ron of the four series switches and the shunt stacks moves together, so the cascade sat at the cold edge of its range and used 0.30 of the 0.375 dB that the function row allows.

## 2. Fix

The bridge resistors of the 6 dB and 3 dB cells were raised, with their shunt resistors lowered to keep the match, and the shunt arms of the 1.5 dB and 0.75 dB cells were lowered. Each cell was moved by about half of its own spread between ss_cold and ff_hot. After the wiring estimates were added (see the note on wiring resistance) the S-parameter runs gave code 1111 at +0.164, +0.082, -0.139 and -0.143 dB at ss_cold, tt, ss_hot and ff_hot, and the worst RMS attenuation error fell from 0.219 to 0.125 dB.

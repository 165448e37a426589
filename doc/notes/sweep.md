<!--
---------------------------------------------------------------------------
sweep.md
Model sweep over frequency and temperature
---------------------------------------------------------------------------
-->

# Model sweep

## 1. Sweep

`make sweep` runs the model bench at each of the four corners, which fits the Verilog-A model to that corner's extracted cells at two temperatures, and then runs the fitted model between pads and lines from 2 to 4.5 GHz in 20 MHz steps and from -40 to 85 C in 5 C steps, at the corner's process and supply. At each temperature the RMS attenuation error is taken as the sparam bench defines it, referred to state 0000. The figures in this note come from the model alone. The sweep is outside CI, and its CSV files are written to build/sweep.

| File | Columns |
|---|---|
| rms_vs_temp.csv | corner, temp_c, rms_atten_error_db (worst over 2.7 to 3.5 GHz) |
| rms_vs_freq.csv | corner, temp_c, freq_ghz, rms_atten_error_db at that frequency |
| band_edges.csv | corner, temp_c, RMS error at 2.7 and 3.5 GHz, the lowest and highest frequency of the range around 3.1 GHz within 0.5 dB, and a flag for each that is 1 where that range runs to the end of the sweep |

## 2. Run

The results below come from `make sweep` on commit 980feaa. The whole target took 111 s, each simulation on one thread.

## 3. Results

The worst RMS attenuation error in the band, with the RMS error at the band's edges and outside it, is given in the following table for each corner. Each figure is the worst over the 26 temperatures, at the temperature given.

| Corner | 2.7 to 3.5 GHz (dB) | 2.7 GHz (dB) | 3.5 GHz (dB) | 2.0 GHz (dB) | 4.5 GHz (dB) |
|---|---|---|---|---|---|
| tt | 0.210 at -40 C | 0.210 at -40 C | 0.141 at 85 C | 0.287 at -40 C | 0.270 at 85 C |
| ss_cold | 0.197 at 85 C | 0.111 at 85 C | 0.197 at 85 C | 0.153 at -40 C | 0.318 at 85 C |
| ss_hot | 0.197 at 85 C | 0.112 at 85 C | 0.197 at 85 C | 0.152 at -40 C | 0.318 at 85 C |
| ff_hot | 0.347 at -40 C | 0.347 at -40 C | 0.249 at -40 C | 0.423 at -40 C | 0.331 at 85 C |

No corner and no temperature misses the specification's 0.5 dB in 2.7 to 3.5 GHz. The margin at ff_hot is 0.153 dB at -40 C, where Ron is least, and it grows by about 0.018 dB for every 5 C of warming. Every worst case lies at an edge of the band, at 2.7 GHz when cold and at 3.5 GHz when hot.

Outside the band, for information, no corner and no temperature passes 0.5 dB from 2 to 4.5 GHz. The largest figure is 0.423 dB at ff_hot, -40 C and 2.0 GHz.

## 4. Accuracy

Each corner's second fit is at -40 C (at 85 C for ss_cold), where the error peaks. At tt the 85 C end is therefore extrapolated, and there the model reads 0.141 dB against 0.118 dB from the sparam bench on the extracted cells, 0.022 dB high. At the fitted temperatures of every corner the model is within 0.005 dB of the extracted attenuator (model/README.md, section 5).

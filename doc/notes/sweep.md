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

The results below come from `make sweep` on commit 562e4da. The whole target took 84 s, each simulation on one thread.

## 3. Results

The worst RMS attenuation error in the band, with the RMS error at the band's edges and outside it, is given in the following table for each corner. Each figure is the worst over the 26 temperatures, at the temperature given.

| Corner | 2.7 to 3.5 GHz (dB) | 2.7 GHz (dB) | 3.5 GHz (dB) | 2.0 GHz (dB) | 4.5 GHz (dB) |
|---|---|---|---|---|---|
| tt | 0.191 at -40 C | 0.191 at -40 C | 0.165 at -40 C | 0.217 at -40 C | 0.140 at -40 C |
| ss_cold | 0.123 at 85 C | 0.115 at -40 C | 0.123 at 85 C | 0.129 at -40 C | 0.147 at 85 C |
| ss_hot | 0.123 at 85 C | 0.114 at -40 C | 0.123 at 85 C | 0.129 at -40 C | 0.147 at 85 C |
| ff_hot | 0.280 at -40 C | 0.280 at -40 C | 0.239 at -40 C | 0.313 at -40 C | 0.256 at 85 C |

No corner and no temperature misses the specification's 0.5 dB in 2.7 to 3.5 GHz. The margin at ff_hot is 0.220 dB at -40 C, where Ron is least. The worst cases lie at an edge of the band, at 2.7 GHz when cold (tt and ff_hot) and at 3.5 GHz when hot (ss_cold and ss_hot).

Outside the band, for information, no corner and no temperature passes 0.5 dB from 2 to 4.5 GHz. The largest figure is 0.313 dB at ff_hot, -40 C and 2.0 GHz.

## 4. Accuracy

Each corner's second fit is at -40 C (at 85 C for ss_cold), where the error peaks. At tt the 85 C end is therefore extrapolated, and there the model reads 0.094 dB against 0.075 dB from the sparam bench on the extracted cells (`signoff sim signoff/crustep.toml sparam --corner tt --at temp=85 --samples 0` on commit 562e4da), 0.019 dB high. At the fitted temperatures of every corner the model is within 0.005 dB of the extracted attenuator (model/README.md, section 5).

# Converter co-simulation notes

## 1. Design

The converter (rtl/crustep_spi.sv) is co-simulated in ngspice through the d_cosim code model, with a shared library that `ngspice vlnggen` builds from rtl/crustep_spi_cosim.sv and the converter. `make cosim` (rtl/cosim.mk) writes the library and its d_cosim model card to build/cosim/. Decks include spice/crustep_logic.spice, which needs the environment variable ROOT set to the project root.

The pin timing of the co-simulated converter is set by the bridges and the d_cosim delay, as listed below.

| Element | Setting |
|---|---|
| adc_bridge threshold | vdd/2, no hysteresis |
| adc_bridge delay | 200 ps rise and fall |
| d_cosim output delay | 0.5 ns |
| dac_bridge edges | 200 ps rise and fall, 0 to vdd |

A transient of 200 ns at tt shifted 1011 at 50 MHz through 1 kohm source resistors, loaded it with LE and reset it. The results are given in the following table.

| Result | Value |
|---|---|
| q after LE | 1011 (q_n 0100) |
| q and q_n after RST_N low | 0000 and 1111 |
| LE to q3 and to qn3, 50% to 50% | 0.81 ns |
| Falling SCLK to SDO | 0.82 ns |
| SDO at the rising edge that shifts in the fourth bit | unchanged |
| dac output 10% to 90% | 160 ps |
| Run time | 0.5 s |

## 2. Limits of the tools

These behaviours of ngspice-45 and its Verilator shim were met while the co-simulation was built. Each has the workaround that is now in place.

| Behaviour | Workaround |
|---|---|
| vlnggen names its library after the first argument ending in `.v`, and writes a bare `.so` for SystemVerilog sources | cosim.mk builds in its own folder and renames the single library found there |
| `$ROOT` is expanded in an `.include` path but not in the `simulation` string of a `.model` card | cosim.mk writes the card with the absolute library path, and crustep_logic.spice includes it through `$ROOT` |
| A d_cosim library that cannot be loaded gives only a message, and its outputs stay low | The card is written together with the library, so a missing build stops ngspice at the `.include` |
| Two d_cosim instances of the same library share the shim's output state. ngspice crashes, or gives wrong outputs with a different `irreversible` value | One crustep_logic instance per deck. A second converter needs its own copy of the library and `irreversible=2` |
| `le` is an operator in ngspice control expressions, so `v(le)` fails in `let`, `print` and `wrdata` | Top-level nets of a deck are not named `le` |
| `wrs2p` folds its file path to lower case | Touchstone output paths are written in lower case |

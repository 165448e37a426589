<!--
---------------------------------------------------------------------------
logic.md
Logic bench and reset test of the converter
---------------------------------------------------------------------------
-->

# Converter logic bench notes

## 1. Design

The converter (rtl/crustep_spi.sv) is checked by a self-checking SystemVerilog testbench, rtl/tb_crustep_spi.sv, and by a reset test, rtl/tb_crustep_spi_reset.sv. Both run in Icarus Verilog 13 with `-g2012` on the converter file as it is. rtl/tb_logic.tcl compiles and runs them, and prints their figures. It exits with an error when a compile or a run fails, when a figure is missing, garbled or printed twice, or when the testbench made no check.

The testbench chains two converters as the phase shifter will be chained later. The first takes SDI, the second takes the first's SDO, and both share SCLK, LE and RST_N. A reference model written apart from the RTL follows every bus action (rising and falling SCLK, rising LE, RST_N), and after each edge the q, q_n and sdo outputs of both converters are compared with it. Each word loaded in a directed sequence is also compared with the split it must have, the last four bits sent in the first converter and the four before them in the second, so a model with the wrong bit order can't pass either.

SCLK runs at 50 MHz throughout (20 ns period). The bus timing of the testbench is given in the following table.

| Event | Time |
|---|---|
| SDI change | 5 ns after falling SCLK |
| LE rise, low phase | 5 ns after falling SCLK, 5 ns before the next rising edge |
| LE rise, high phase | 5 ns after rising SCLK |
| RST_N release | with SCLK low, 10 ns or more before the next rising edge |

A monitor fails the run when either SDO moves while SCLK is high, or when a rising SCLK edge comes less than half a period after SDO last moved.

## 2. Sequences

The sequences of the testbench are listed below in the order in which they run.

| Sequence | Content |
|---|---|
| Power-up | RST_N from an unknown state, then LE with no bits shifted |
| Codes | All 16 codes in each converter |
| Walking bits | A walking one and a walking zero across both converters |
| No new bits | LE twice and three times on the same word |
| LE before a shift | LE ahead of the first rising edge of a new word |
| LE during a shift | LE after each of 1 to 7 bits of a word, in the low and in the high phase |
| LE on the last bit | LE in the high phase of the eighth bit |
| Back-to-back | 13 words with SCLK running, each loaded in the low phase ahead of the next word's first bit |
| Reset during a shift | RST_N after 3 bits, with SCLK low and with SCLK high, then a new word |
| Reset before LE | A word shifted, RST_N, then LE loads 0000 |
| Reset after LE | A word loaded, RST_N clears it, then LE loads 0000 |
| Clocks in reset | 8 SCLK periods and LE with RST_N low change nothing |
| Random | 4000 actions with a fixed seed: bits (with LE in either phase now and then), loads, idle periods and resets |

The seed is fixed in the testbench and can be changed with `+seed=N`, which is not used by the command bench.

## 3. Reset test

The reset test holds three converters whose inputs and state start unknown (x). Through reset and after it, one sees SCLK and LE low, one high and one unknown, with SDI unknown in all three. Before RST_N is asserted every output must still be unknown, or the test stops with an error because it would prove nothing. Every output bit of q, q_n and sdo that is x or z is then counted during reset, after release, after the unknown SCLK and LE settle low, and after one word has been shifted and loaded. The sum is the figure reset_unknowns.

## 4. Results

The figures below were printed by `signoff sim signoff/crustep.toml logic --corner tt` on commit ffe61a4, in 1.1 s, and equal those of the sign-off run on commit 0812a01.

| Figure | Value | Limit |
|---|---|---|
| checks | 19825 | |
| failures | 0 | 0 |
| reset_unknowns | 0 | 0 |

The planted fault tests/faults/reversed_shift.patch (shift LSB first, SDO from bit 0) was applied to a copy of the project outside the checkout, where the same bench gave 12309 failures and missed the specification's logic_bench row. The sign-off run on commit 0812a01 caught it with the same count. A log of that run is kept as the test case tests/cases/logic_lsb_first.txt. Other slips were applied the same way to a scratch copy of the converter, with the results given in the following table.

| Slip | failures | reset_unknowns |
|---|---|---|
| Shift LSB first, SDO still from bit 3 | 15976 | 0 |
| SDO launched on rising SCLK | 12722 | 0 |
| q_n equal to q | 19734 | 0 |
| q loaded on falling LE | 5363 | 0 |
| q without reset | 1935 | 72 |
| SDO without reset | 779 | 8 |
| Shift register without reset | 2515 | 4 |

`make logic` runs the same script into build/logic.

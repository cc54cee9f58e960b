# kawa-sar datasheet

kawa-sar is a 10-bit, 500 kS/s differential successive-approximation ADC hard macro for a microcontroller on IHP SG13G2. Each input is sampled by bootstrapped NMOS switches onto the MSB array of its own split-capacitor DAC, two 5-bit cap_cmim arrays joined by a bridge capacitor. The converter decides one bit per 8 MHz clock cycle with a PMOS-input StrongARM comparator, whose offset a 6-bit capacitive trim cancels at every start-up and tracks in every conversion. One SystemVerilog state machine runs the conversion, and the DAC is drawn by a gdstk script.

Every figure below names its source: model (the Python model with parameters from block runs at the same corner and mismatch sample), schematic (transistor netlists with estimated wire loads) or extracted (the drawn DAC's extracted netlist in the whole circuit, with the other blocks as schematics). Unless stated otherwise it is from the fresh-clone sign-off run of commit 4ded8a6, run as CI runs it (`bash .ci/run`, 2026-12-22).

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -40 to 125 C |
| VREF | 0.9 V |
| VRST (top-plate reset level) | 0.3 V |
| Input common mode | 0.45 V |
| Full scale | ±VREF differential (1.8 Vpp), 1 LSB = 1.758 mV |
| Clock | 8 MHz, 16 cycles a conversion, 500 kS/s |
| Source impedance | 1 kOhm per input |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | analog blocks and logic |
| VREF | input | DAC reference |
| VRST | input | top-plate reset level |
| VINP, VINN | input | differential analog input |
| CLK | input | 8 MHz clock |
| RST_N | input | asynchronous reset, active low; calibration starts on its release |
| READY | output | high once the trim code is set |
| DOUT[9:0] | output | last result, offset binary |
| DONE | output | one-cycle pulse from the rising edge that starts cycle 13 of every conversion |
| TRIM[5:0] | output | trim code, valid while DONE is high |

## Transfer function

The code is floor(511.5 + 512·Vd/VREF), clipped to 0..1023, where Vd = VINP − VINN. An input beyond either end of full scale gives 1023 or 0.

## Timing

| Cycle | Phase | Top plates | Comparator |
|---|---|---|---|
| 0 to 2 | track: the input is sampled on the MSB plates | at VRST | idle |
| 3 to 12 | bits 9 to 0 | floating | evaluates while CLK is low |
| 13 | reset, DONE high | at VRST | idle |
| 14 | offset probe | at VRST | one decision with the search unit on |
| 15 | reset | at VRST | idle |

The sampling instant is the rising CLK edge that ends cycle 2. DOUT and DONE change on the same rising edge, so DOUT must be captured on the rising CLK edge while DONE is high (the next edge after DONE rises), never on DONE's own rising edge, which has no hold margin. DOUT then holds the result until the next conversion's DONE.

After RST_N rises, the logic synchronises it (2 cycles), holds both top plates at VRST for 4 cycles and finds the trim code from the top bit, 8 cycles a bit with a majority of seven decisions. READY rises 55 cycles after the release, against 64 allowed, and conversions start at the next cycle 0. RST_N asserted at any time returns the logic to reset, with READY low, the top plates at VRST and every bottom plate at ground.

The trim code is tracked in cycle 14 of every conversion by up and down probes. A block of seven probes of one kind moves the code by one when five of them agree, so the code follows temperature and supply drift at about 70 codes a millisecond with a dead zone of one step.

## Specification

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Code error of four DC inputs (codes 51, 384, 639, 972) after calibration, typical | 4 LSB | 0 LSB, every code exact | convert, typ | extracted |
| The same at every corner | 4 LSB | 1 LSB (slow_hot reads 50, 383, 638, 971), 0 elsewhere | convert, five corners | extracted |
| Cycles from reset release to READY | 64 | 53.8 | convert, five corners | extracted |
| Sampled error after a full-scale step in the 375 ns track phase | 0.5 LSB | 0.070 LSB (fast_hot) | settle, five corners | extracted |
| Residual offset after calibration | 2 mV | 0.975 mV (fast_cold, sample 1) | trim, five corners, 8 mismatch samples | extracted |
| Residual offset with one input threshold shifted 30 mV | 2 mV | 1.25 mV (slow_hot, sample 8) | shift, five corners, 8 samples | extracted |
| Residual offset after temperature and supply move with tracking | 2 mV | 1.35 mV (slow_hot, sample 7) | shift, five corners, 8 samples | extracted |
| Residual offset, stretch | 0.9 mV | 0.975 mV, missed in 3 of 40 samples | trim, five corners, 8 samples | extracted |
| Trim reach, smaller end | at least 45 mV | 52.7 mV (slow_cold) to 78.7 mV (fast_hot) | trim, five corners | extracted |
| Comparator input noise, an estimate from .noise over the integration phase | 500 uV | 103 uV (slow_cold) to 195 uV (fast_hot) | noise, five corners | schematic |
| SNDR, 19.9 kHz at -1 dBFS, 125 C, mean - 3 sigma of 30 draws | at least 55 dB | 59.6 dB (fast_hot), 59.7 (typ), 59.8 (slow_hot) | model, three process corners at 125 C | model |
| DNL, mean + 3 sigma of 30 draws | 0.8 LSB | 0.49 LSB (slow corners), 0.47 (typ), 0.46 (fast corners) | model, five corners | model |
| INL, mean + 3 sigma of 30 draws, stretch | 1 LSB | 0.31 LSB (fast corners) | model, five corners | model |
| Model against transistor codes on the four inputs | 1 LSB | 1 LSB at slow_hot, fast_cold and fast_hot, 0 at typ and slow_cold | convert's post script, five corners | model and extracted |
| Power at 1.2 V, 27 C | 60 uW | 57.9 uW: 8.07 uW analog (VDD, VREF, VRST) and 49.8 uW logic | convert, typ, and the routed logic in OpenSTA | extracted, and routed logic |
| Logic bench failures | 0 | 0 of 96,407 checks | logic bench (cocotb on Icarus) | RTL |
| Unknown output bits after reset | 0 | 0 | reset test (Icarus) | RTL |
| Route violations of the logic | 0 | 0 | flow bench | routed logic |
| Setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | setup 8.59 ns (slow), hold 0.13 ns (fast) | flow bench | routed logic |
| Code of inputs 20 mV beyond full scale | 1023 and 0 | 1023 and 0 | restart, typ | extracted |
| Cycles to READY after RST_N pulled low in a conversion | 64 | 53.8, first code after it 638 for 639 | restart, typ | extracted |

"Extracted" means the whole circuit or the block bench with the drawn DAC's extracted netlist and every other block as a schematic. The model's transition levels come from its static charge equations with the noise off, and its SNDR record includes kT/C and the comparator noise from the block run, with the noise seed printed by each run. In the model the residual offset is the trim level nearest zero, estimated statically from the pair's current difference and the trim's capacitance in the integration phase. The model's trim codes in convert's post script are 2 to 4 codes below the transistor runs', and its four codes differ from the transistor codes by at most 1 LSB.

## Offset before and after trim

The comparator's offset is found at start-up and tracked in every conversion. The table gives the transistor figures over 8 fixed-seed mismatch samples at each corner (trim bench), and the shift bench's figures with one input threshold raised 30 mV.

| Corner | Before trim | After trim, worst | Trim reach, smaller end | 30 mV shift, after trim | After temperature and supply move |
|---|---|---|---|---|---|
| typ | -5.31 to 2.14 mV | 0.93 mV | 65.5 mV | 1.15 mV | 1.05 mV |
| slow_hot | -4.70 to 1.83 mV | 0.73 mV | 72.5 mV | 1.25 mV | 1.35 mV |
| slow_cold | -4.20 to 1.81 mV | 0.78 mV | 52.7 mV | 1.05 mV | 1.25 mV |
| fast_cold | -5.63 to 2.17 mV | 0.98 mV | 63.4 mV | 1.15 mV | 0.85 mV |
| fast_hot | -6.26 to 3.52 mV | 0.93 mV | 78.7 mV | 0.85 mV | 1.15 mV |

The crossing corners (slow and cold with best-case passives, fast and hot at 1.08 V, fast and hot with worst-case passives) are run in a configuration of their own and meet the same rows, except one shift run at slow_cold_bcs that stops with "timestep too small" and has no figure.

![Comparator offset before and after trim at the five corners](offsets.png)

## Linearity and spectrum

The plots show the model at typ for mismatch sample 9, the sample with the largest DNL at typ (0.355 LSB, INL 0.19 LSB), and its output spectrum at 125 C (SNDR 60.0 dB). The DNL peaks every 32 codes, where the LSB array's weight through the bridge meets an MSB unit, and most at codes 256 and 768, where bit 8 changes. Over the 30 draws at each corner the mean SNDR is 60.0 (fast_hot) to 60.5 dB (slow_cold), against 60.96 dB for an ideal 10-bit converter at -1 dBFS. Quantization noise dominates, with the comparator noise (140 uV at typ, 196 uV at fast_hot at 125 C) and kT/C (42 to 51 uV) behind it.

![DNL and INL of the model](linearity.png)

![Output spectrum of the model](spectrum.png)

## Power

| Part | Power at typical, 1.2 V | Source |
|---|---|---|
| Analog blocks: VDD, VREF and VRST on transistors, over steady conversion | 8.07 uW | convert, typ, extracted DAC |
| Logic: registers | 36.0 uW | OpenSTA, routed netlist with SPEF, typical Liberty |
| Logic: clock tree | 8.7 uW | the same |
| Logic: combinational | 5.1 uW | the same |
| Total | 57.9 uW, against 60 uW | |

Over the corners the analog power is 7.2 uW (slow_hot) to 11.7 uW (fast_hot). The logic's activity comes from a gate-level Icarus run of the routed netlist through the same calibration and four conversions as the convert bench, taken over the steady conversions. The margin to the limit is 2.1 uW. The 74 registers, clocked every cycle, take most of the logic's power, so clock gating of the registers that change once a conversion (DOUT, TRIM) is the next saving. It is not built.

## Area

| Part | Area | Source |
|---|---|---|
| DAC, both sides with bridges, sampling units and dummy ring | 0.0169 mm² (16,855 um²) | drawn, cdac configuration of the sign-off |
| Logic, standard cells (602 cells, 74 registers) | 0.0084 mm² | OpenROAD flow, cell area |
| Logic block as the stock flow places it, 38% utilisation with its power ring | 0.0345 mm² (185.9 um square) | OpenROAD flow |
| Samplers, drivers, comparator, trim array and kit cells | about 0.003 mm² | estimate, not drawn |

With the logic placed at about 70% utilisation beside the analog blocks, the macro is an estimated 0.032 mm², over the 0.03 mm² aimed at in the plan. The DAC is 0.004 mm² over its own share because of its shielding mesh and bus channels. The blocks other than the DAC are not drawn, so their area is an estimate.

![Drawn DAC](cdac_layout.png)

## Long runs

These runs are make targets, outside CI. `make model-long` ran the model bench with 300 mismatch samples at typ (commit 4ded8a6, 2026-12-22): SNDR at 125 C 59.63 dB at mean - 3 sigma (lowest draw 59.37 dB), DNL 0.477 LSB at mean + 3 sigma (largest draw 0.641 LSB), INL 0.316 LSB (largest draw 0.325 LSB). `make sine-long` then ran 65,536 points and 2,609 cycles on the blocks of its first 125 C sample (commit 6cf7591, 2026-12-22):

| Input level | SNDR |
|---|---|
| -1 dBFS | 60.3 dB |
| -6 dBFS | 55.4 dB |
| -20 dBFS | 41.1 dB |
| -40 dBFS | 20.6 dB |
| -60 dBFS | 5.1 dB |

No long run failed.

## Open items

- The stretch row on residual offset (0.9 mV) is missed in 3 of 40 samples, worst 0.975 mV. It needs a seventh trim bit, which the 6-bit array of the specification does not have.
- For a few ns at the edges of track, the boot-gate cascode (up to 1.49 V, slow_cold) and the top_l reset cascode (up to 1.67 V, fast_cold) exceed VDD + 0.1 V. Steady track and hold are within it.
- One shift run at the slow_cold_bcs crossing corner (sample 7) stops with "timestep too small" and has no figure.
- The sign-off's CPU time (377 minutes in the run of 4ded8a6) is over the 240 minutes aimed at.

# kawa-sar

kawa-sar is a 10-bit, 500 kS/s differential SAR ADC hard macro for a microcontroller on IHP SG13G2. Each input is sampled by bootstrapped NMOS switches onto the MSB array of its own split-capacitor DAC (two 5-bit cap_cmim arrays joined by a bridge capacitor) while the top plates are held at VRST. The converter then decides one bit per 8 MHz clock cycle, driving each bottom plate to VREF or ground, and a PMOS-input StrongARM comparator reads the two MSB top plates. A 6-bit capacitive trim array on the comparator's internal nodes is found at every start-up by the same successive-approximation register and tracked in cycle 14 of every conversion. The logic is one SystemVerilog state machine, simulated inside the transistor-level runs through ngspice's d_cosim and Verilator. The DAC is drawn by a gdstk script, and every whole-circuit run simulates its extracted netlist.

```
            VREF      VRST                        CLK  RST_N
              |         |                           |     |
 VINP --+--[sampler P]--+--> top_mp --+      +--------------------+
        |   bootstrap   |             |      |      sar_logic     |--> READY, DONE
        |  [drivers x11]+--[cdac P]   +----->|  16 cycles/conv.   |--> DOUT[9:0]
        |  [drive_enable]  M | bridge | L    |  trim search and   |--> TRIM[5:0]
        |                             v      |  tracking          |
        |                      [comparator]--cmp-->----------------+
        |                       |  di_p, di_n          |  |  |
        |                      [trim_array]<-- trim, search  +-- bits, track to the drivers
 VINN --+--[sampler N]--+--> top_mn --+           clkb = OR(CLK, en_n)
            [drivers x11]+--[cdac N]
            [drive_enable]
```

The DAC with both top-plate resets and their wiring is one level, dac_array. The samplers, the two drive enables and the 22 drivers around it form the next level, frontend, which the core and the settle and noise benches include. The trim, shift and probe benches simulate the calibration view instead: dac_array with each bottom plate held by its driver's output pair in the state that the logic leaves it, because the drivers and the bootstrap circuits stand still while the comparator calibrates and were most of the CPU time of those benches. The view_check bench runs the frontend and the view side by side and holds their trip points within 0.1 mV. The stress bench runs the frontend, comparator and trim array through a conversion 0.1 V beyond negative full scale and the first five cycles of one beyond positive full scale, with the logic's sequence from sources (measure/stress_sequence.py prints them), and reports the largest Vgs, Vgd and Vds of every transistor by block against VDD + 0.1 V, edges included. The macro carries about 10 pF of its own supply decoupling (decap), which every bench places beside the 1 Ohm of the supply pin. A Python model of the converter (model/) takes its capacitances, comparator offset, trim levels and noise from block runs at each corner and mismatch sample and gives SNDR, DNL and INL. The logic has a self-checking cocotb bench around that model, an Icarus reset test, and a routed block from the kit's OpenROAD flow, whose power is part of the power row. The datasheet is doc/datasheet.md.

## Results

Every figure below is from one `signoff run` of each configuration in a fresh clone of commit 0e58d8c, run as CI runs it and confined to two cores (`taskset -c 0,1 bash .ci/run` with an empty HOME and CI=true, 2026-12-23): cdac SIGNOFF PASS, crossings SIGNOFF PASS (18 of 18 rows), kawa_sar SIGNOFF OPEN (3 of 3 planted faults caught) with 30 of 31 rows met and the row device_stress missed and listed in signoff/pending. The whole-circuit benches and every bench that loads the DAC simulate its extracted netlist (Magic, capacitance only). The other blocks are transistor schematics with estimated wire loads, and noise is an estimate from .noise. Rows with samples give the worst of 8 fixed-seed mismatch samples at each corner, and model rows the mean plus or minus 3 sigma of 30 draws. The datasheet (doc/datasheet.md) gives the same figures in its specification table, while its sections on offsets, linearity, power and area are still from the run of commit 17bbae1.

| Row | Limit | Figure | Run |
|---|---|---|---|
| codes_typ: largest code error of four DC inputs (codes 51, 384, 639, 972) with one input threshold raised 30 mV | 4 LSB | 0 LSB, every code exact in this run | convert, typ |
| codes: the same inputs and threshold shift at every corner | 4 LSB | 1 LSB at slow_hot (50, 383, 638, 971), 0 at the other four | convert, five corners |
| lowest_l (own row): lowest L from the first conversion on | -0.1 V | 0.255 V (fast_hot) to 0.270 V (slow_hot) | convert, five corners |
| ready: cycles from reset release to READY | 64 | 53.8 | convert, five corners |
| trim code found with one input threshold raised 30 mV, and at each DONE | above 32 | 44 (fast_hot) to 51 (slow_cold), the same at every DONE | convert, five corners |
| agree: model against transistor codes on the same four inputs | 1 LSB | 1 LSB at slow_hot, 0 at the other four | convert's post script, five corners |
| model_trim (own row): model against transistor trim code after the fourth conversion | 1 code | 0 at every corner | convert's post script, five corners |
| power: analog blocks on transistors plus the routed logic from OpenSTA with the corrected Liberty | 60 uW | 28.9 uW (7.28 analog, 21.6 logic) | convert, typ; routed logic |
| cell_power_ratio (own row): corrected Liberty against the kit's transistor netlists, idle flop with D = Q = 0 and 1, toggling flop, clock gate off and on | 1 to 2 | 1.05 to 1.63 | power bench |
| settle: sampled error after a full-scale step | 0.5 LSB | 0.0003 LSB (slow_cold) to 0.086 LSB (fast_hot) | settle, five corners |
| sampler_stress (own row): margin below VDD + 0.1 V in steady track and hold, both samplers and both top-plate resets | 0 V | 0.0997 V (slow_hot) | settle, five corners |
| device_stress (own row, listed in signoff/pending): margin below VDD + 0.1 V at every instant of the stress bench, every transistor of the samplers, top-plate resets, drive enables, drivers, comparator and trim array | 0 V | missed at every corner: drivers 2.87 V (slow_cold) to 5.54 V (fast_hot), drive enables 1.70 to 2.03 V, the comparator's output-latch kit cells 1.23 to 1.51 V, and at 1.08 V samplers 1.185 V, top-plate resets 1.197 V and the trim array's search switch 1.255 V; the lowest M is -0.33 V and the lowest L 0.25 V | stress, five corners |
| comparator_stress (own row): the same margin for the comparator's own transistors | 0 V | 0.013 V (slow_hot, 1.167 V) to 0.034 V (fast_cold, 1.386 V) | stress, five corners |
| offset_mismatch: residual offset after calibration | 2 mV | 1.125 mV (fast_hot sample 7) | trim, five corners, 8 samples |
| offset_raw: offset before trim (stated) | none | -2.6 to +3.9 mV | trim, five corners, 8 samples |
| offset_stretch (stretch row) | 0.9 mV | missed in 4 of 40 samples, 1.125 mV worst | trim, five corners, 8 samples |
| offset_shift: residual with one input threshold raised 30 mV | 2 mV | 1.35 mV (slow_hot sample 3) | shift, five corners, 8 samples |
| offset_drift (own row): residual after the temperature, then the supply, moves and the trim is tracked | 2 mV | 1.35 mV (slow_cold sample 3) | shift, five corners, 8 samples |
| probe_code_shift (own row): probe trip point with code 0 against code 1023 on the plates | 0.3 mV | 0.025 mV, the bisection's resolution | probe, five corners |
| view_trip (own row): trip point of the calibration view against the whole frontend, inn threshold raised 30 mV, trim code 47, plates grounded and after code 1023 | 0.1 mV | 0 mV at the 0.01 mV resolution, with trip points from -5.47 mV (fast_hot) to +6.76 mV (slow_cold) | view_check, five corners |
| trim_range: smaller reach of the end codes | 45 mV | 52.9 mV (slow_cold) | trim, five corners |
| noise: input-referred, an estimate from .noise | 500 uV | 102 uV (slow_cold) to 193 uV (fast_hot) | noise, five corners |
| sndr: 19.9 kHz at -1 dBFS, 125 C | 55 dB | 59.7 dB (fast_hot), 3 sigma below the mean of 30 draws | model, typ, slow_hot and fast_hot at 125 C |
| dnl | 0.8 LSB | 0.53 LSB (fast_cold) | model, five corners, 30 draws |
| inl (stretch row) | 1 LSB | 0.31 LSB (fast_cold) | model, five corners, 30 draws |
| logic_bench: failed checks of the cocotb bench around the model | 0 | 0 of 99,491 | logic bench |
| reset_test: output bits unknown after reset | 0 | 0 | Icarus reset test |
| route, setup_slack, hold_slack: routed logic, slow and fast Liberty, 5% derate | 0, 0 ns, 0 ns | 0 violations, 8.68 ns setup (slow), 0.106 ns hold (fast) | flow bench |
| input 20 mV beyond either end of full scale | 1023 and 0 | 1023 and 0 | restart, typ |
| cycles to READY after RST_N is pulled low in a conversion | 64 | 53.8, READY low while RST_N is held, next code 638 for 639 | restart, typ |
| bridge_error (cdac configuration): LSB array against 31/32 of an MSB unit | 0.14 LSB | -0.086 LSB (fast_hot) to +0.032 LSB (slow corners) | cdac_bridge, five corners, extracted |
| DAC layout | zero DRC errors, LVS match | met; 16,855 um2 | cdac configuration |
| planted faults: bridge side with two digits swapped (dnl), top_l reset cascode gate on reset_gate (sampler_stress), tracking vote at four (logic_bench), bridge drawn at the unit size (bridge_error, cdac configuration) | caught | all four caught | kawa_sar and cdac configurations |
| crossings: settle, residual, range, noise, shift and drift at three crossing corners | as above | 18 of 18 rows met | crossings configuration, 8 samples |

The crossing corners and their figures are in the design review (Crossing corners). The open items listed in signoff/pending are the device voltages that the stress bench finds over VDD + 0.1 V (row device_stress) with the planted fault that waits for that row, the logic's power against its budget of 15 uW, and the CPU time of convert and of the whole sign-off.

## CPU time

CI prints the CPU time of every run after the sign-off (`python3 -m measure.cpu`): the analysis time from each deck's rusage, plus the model block runs of convert's post script, and for the command benches (model, logic, reset, flow, power) the CPU time of the command and its children, which each prints as cpu_s. The table below is that print from the fresh-clone run of commit 0e58d8c confined to two cores (`taskset -c 0,1 bash .ci/run`, empty HOME, CI=true, 2026-12-23). The budget of kawa-sar architecture (section Budgets) is 180 minutes of CPU for the whole sign-off of every configuration, so that a two-core run ends within 110 minutes with its install, build and tests, 10 minutes for convert at one corner and 12 for restart.

| Configuration | Bench | Runs | CPU s, all runs | CPU s, longest run |
|---|---|---|---|---|
| kawa_sar | convert | 5 | 4,796 | 1,036 |
| kawa_sar | restart | 1 | 1,365 | 1,365 |
| kawa_sar | settle | 5 | 142 | 34 |
| kawa_sar | stress | 5 | 795 | 192 |
| kawa_sar | trim | 45 | 1,892 | 68 |
| kawa_sar | shift | 40 | 2,420 | 79 |
| kawa_sar | probe | 5 | 176 | 42 |
| kawa_sar | view_check | 5 | 759 | 177 |
| kawa_sar | noise | 5 | 65 | 17 |
| kawa_sar | model | 240 | 823 | 5 |
| kawa_sar | logic, reset, flow | 3 | 4 | 4 |
| kawa_sar | power | 1 | 13 | 13 |
| kawa_sar | faults: model under the bridge fault, settle under the cascode fault, logic under the vote fault | 156 | 652 | 37 |
| crossings | settle | 3 | 127 | 59 |
| crossings | trim | 24 | 1,300 | 81 |
| crossings | shift | 24 | 1,743 | 95 |
| crossings | noise | 3 | 45 | 19 |
| cdac | cdac_bridge, with and without the planted fault | 10 | 2 | 0 |
| all | | 580 | 17,121 (285.3 minutes) | |

The run took 9,347 s (156 minutes) of wall time, and the sign-off took 285.3 minutes of CPU against its 180, a miss listed in signoff/pending. Two causes were told apart by running the commit before (877cf41) and this one side by side on the same machine at typ: settle, whose circuit barely changed, took 40.8 s and 33.1 s, while the comparator's early reset made trim 17%, probe 34% and noise 56% slower (39.0 against 45.6 s, 28.8 against 38.7 s, 13.1 against 20.5 s), from its extra devices and the extra time points of a reset inside every evaluation. The same settle run took 22 to 24 s earlier that day, so the machine ran about 1.7 times slower during this sign-off than during the run of commit 17bbae1 (164.4 minutes, convert 631 s at its longest, restart 716 s), which accounts for most of the rest. The attempts to cut the calibration benches' and convert's CPU time are in their notes.

## Running it

The project needs these tools on the machine: ngspice 45 (with d_cosim and the vlnggen script), Verilator, Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenSTA and OpenROAD-flow-scripts in $FLOW_HOME, Python 3 with the packages in requirements.txt (gdstk draws the DAC, cocotb runs the logic's bench, matplotlib draws the datasheet's plots), the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off tool. signoff judges every row of the specification at every corner, the drawn DAC's DRC, LVS and extraction, and the planted faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

On a fresh machine, from the repository's root:

```
make setup && make convert
```

builds the logic for d_cosim, the DAC layout, and the logic's routed block with its power report, then runs the whole converter on transistors at the typical corner, which takes about 12 minutes on one core (the command says so before it starts). It prints each code with its ideal value, the trim code at each DONE and the other figures. signoff's own table follows. The command fails only when the run itself fails, that is when its measurement finds no complete table of four conversions. `make restart` builds the same logic, layout and power report first and then runs the restart bench (about 16 minutes).

`make` takes the logic through the kit's OpenROAD flow scripts (ihp-sg13g2, sg13g2_stdcell) to a routed and filled block in build/flow, in about two minutes. It then simulates the routed netlist in Icarus Verilog through the convert bench's calibration and four conversions and writes the logic's power at typical to build/flow/logic_power.txt, which convert's post script adds to the analog power. The power is taken with a copy of the kit's typical Liberty that flow/liberty.py writes, in which a pin's unconditional internal power table covers only the states that its conditional tables leave, because OpenSTA would add both. The same script (`python3 -m flow.power`, the power bench) checks that copy against the kit's flop and clock gate simulated from their transistor netlists in ngspice and prints each case's energy a cycle and their ratio. The logic's RTL instantiates the platform's OPENROAD_CLKGATE, which the flow maps to sg13g2_lgcp_1, and its own simulations take the latch model in rtl/openroad_clkgate.sv. `python3 -m flow.timing`, the flow bench, prints the route violations and the derated setup and hold slack at the slow and fast Liberty corners. The logic's self-checking bench runs with `python3 -m verify.logic` (cocotb on Icarus, with the Python model as the comparator) and prints failures and checks. The reset test runs with `python3 -m verify.reset` and prints unknown_outputs. Both write their files under build/verify/, or under $SIGNOFF_DIR when signoff runs them. The tests run with

```
make test
```

Runs too long for CI are make targets. `make model-long` runs the model bench with 300 mismatch samples at typ and at typ 125 C (about 40 minutes of CPU), `make sine-long` then runs a 65,536-point sine at five levels on the blocks of its first 125 C sample, and `make figures` draws the datasheet's plots from the last sign-off of the kawa_sar configuration. Their recorded results are in the datasheet.

CI runs `bash .ci/run`, which installs what it uses, builds from source, runs the tests above, then `signoff run` on every configuration in signoff/ (cdac, crossings and kawa_sar), prints the CPU time of every run and then signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: sampler, top_reset, cdac, drive_enable, driver, driver_lsb, comparator, trim_array, decap; dac_array joins the DAC and both top-plate resets, frontend joins dac_array with the samplers and drivers, calibration_view holds dac_array's bottom plates with the drivers' output devices, and kawa_sar_core joins frontend with the comparator, trim array, decap, kit cells and estimated wire loads; sar_logic wraps the Verilated logic for d_cosim |
| rtl/ | sar_logic.sv, its co-simulation wrapper and the simulation model of the clock gate |
| layout/ | the gdstk script that draws the DAC, and the script that makes its picture |
| benches/ | ngspice decks: convert, restart, settle, trim, shift, probe, view_check, noise and cdac_bridge |
| model/ | the Python model: charge equations of both DACs, successive approximation with kT/C, comparator offset, trim and noise, DNL and INL, SNDR, the block runs that give its parameters, the model bench, the agreement in convert's post script and the long runs |
| flow/ | the OpenROAD flow of the logic (configuration, SDC, tracks, global-route settings and its script), the flow bench that counts route violations and times the routed logic at the slow and fast corners, the gate-level testbench and script that give the logic's power at typical, the Liberty copy's generator, and the cross-check of the kit's cells on transistors |
| verify/ | the cocotb bench of the logic around the Python model, the Icarus reset test, and their runners |
| measure/ | post scripts of the whole-circuit runs (codes, ready time, power, trim, agreement), the settle bench's device voltages, the CPU table that CI prints and the datasheet's plots |
| sizing/ | gm/ID, switch and delay sweeps, with the small tables they write |
| signoff/ | the configurations (kawa_sar with the locked limits, cdac, crossings) and the pending list |
| tests/ | tests of the measurements, the model, the flow's and the logic bench's result readers, their cases, and the planted faults |
| doc/ | the datasheet with its plots, the design review, the DAC layout picture, and a note for each design failure met in doc/notes/ |

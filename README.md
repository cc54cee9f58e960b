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

The samplers, the two drive enables, the 22 drivers and the DAC with their wiring form one level, frontend, which the core and the settle, trim, shift, probe and noise benches include.

## Results

Every figure below is from one `signoff run` of each configuration in a fresh clone of commit 0c36c79, run as CI runs it (`bash .ci/run` with an empty HOME, 2026-12-22, 8 cores). The whole-circuit benches and every bench that loads the DAC simulate its extracted netlist (Magic, capacitance only). The other blocks are transistor schematics with estimated wire loads, and noise is an estimate from .noise. Rows with samples give the worst of 8 fixed-seed mismatch samples at each corner.

| Row | Limit | Figure | Run |
|---|---|---|---|
| codes_typ: largest code error of four DC inputs (codes 51, 384, 639, 972) | 4 LSB | 0 LSB, every code exact | convert, typ |
| codes: the same at every corner | 4 LSB | 1 LSB at slow_hot (50, 383, 638, 971), 0 at the other four | convert, five corners |
| ready: cycles from reset release to READY | 64 | 53.8 | convert, five corners |
| trim code found with one input threshold raised 30 mV, and at each DONE | above 32 | 44 (fast_hot) to 51 (slow_cold), the same at every DONE | convert, five corners |
| settle: sampled error after a full-scale step | 0.5 LSB | 0.0009 LSB (slow_cold) to 0.070 LSB (fast_hot) | settle, five corners |
| sampler_stress (own row): margin below VDD + 0.1 V in steady track and hold, both samplers | 0 V | 0.0998 V (slow_hot) | settle, five corners |
| peak device voltage at the edges of track (stated, open) | VDD + 0.1 V | 1.44 V (slow_hot) to 1.67 V (fast_cold) | settle, five corners |
| analog power (VDD, VREF, VRST; logic not included) | 60 uW with the logic | 8.1 uW at typ, 7.2 to 11.7 uW over the corners | convert, five corners |
| offset_mismatch: residual offset after calibration | 2 mV | 1.075 mV (fast_hot) | trim, five corners, 8 samples |
| offset_raw: offset before trim (stated) | none | -6.3 to +3.5 mV | trim, five corners, 8 samples |
| offset_stretch (stretch row) | 0.9 mV | missed in 3 of 40 samples, 1.075 mV worst | trim, five corners, 8 samples |
| offset_shift: residual with one input threshold raised 30 mV | 2 mV | 1.25 mV (slow_hot sample 8), all 40 runs | shift, five corners, 8 samples; fresh-clone sign-off run of fcc65ee |
| offset_drift (own row): residual after the temperature, then the supply, moves and the trim is tracked | 2 mV | 1.35 mV (slow_hot sample 7), all 40 runs, against 13.0 mV untracked | shift, five corners, 8 samples; fresh-clone sign-off run of fcc65ee |
| probe_code_shift (own row): probe trip point with code 0 against code 1023 on the plates | 0.3 mV | 0.025 mV, the bisection's resolution | probe, five corners |
| trim_range: smaller reach of the end codes | 45 mV | 52.5 mV (slow_cold) to 78.9 mV (fast_hot) | trim, five corners, 8 samples |
| noise: input-referred, an estimate from .noise | 500 uV | 103 uV (slow_cold) to 195 uV (fast_hot) | noise, five corners |
| input 20 mV beyond either end of full scale | 1023 and 0 | 1023 and 0 | restart, typ |
| cycles to READY after RST_N is pulled low in a conversion | 64 | 53.8, READY low while RST_N is held, next code 638 for 639 | restart, typ |
| bridge_error (cdac configuration): LSB array against 31/32 of an MSB unit | 0.14 LSB | -0.086 LSB (fast_hot) to +0.032 LSB (slow corners) | cdac_bridge, five corners, extracted |
| DAC layout | zero DRC errors, LVS match | met; 16,855 um2 | cdac configuration |
| planted layout fault (bridge drawn at the unit size) | caught | caught by bridge_error | cdac configuration |
| crossings: settle, residual, range, noise, shift and drift at three crossing corners | as above | all 18 rows met in the run of 0c36c79; with the shift bench of fcc65ee (its fresh-clone sign-off run) shift and drift are met at fast_hot_low (0.65, 0.85 mV) and fast_hot_wcs (1.25, 1.35 mV), and at slow_cold_bcs sample 7 stops with 'timestep too small' (open; the other 7 samples meet both rows) | crossings configuration, 8 samples |

The shift rows and the crossing shift runs are from the fresh-clone sign-off run of commit fcc65ee (2026-12-22), after the shift bench was rewritten (one decision loop, 5-step bisections of 0.1 mV, reltol 1e-4 with a 0.1 ns step limit); in that run codes, ready, offset_mismatch (0.975 mV worst) and the other rows of this table were met as well, and the figures above are from the run of 0c36c79. The crossing corners and their figures are in the design review (Crossing corners). The model rows (SNDR, DNL, INL, agreement), the power row (it needs the routed logic's power), the logic's bench, reset test and flow, the two planted circuit faults and the planted logic fault, and the datasheet are not built yet. They are listed in signoff/pending, with the peak device voltages at the edges of track and the CPU time, which is over budget.

## CPU time

CI prints the ngspice analysis time of every run after the sign-off (`python3 -m measure.cpu`). The table below is that print from the fresh-clone run of commit fcc65ee (`bash .ci/run`, empty HOME, CI=true, 8 cores, 2026-12-22, 2888 s of wall time). The budget is 10 minutes for convert at one corner, 12 for restart, and 180 minutes for the whole sign-off of every configuration.

| Configuration | Bench | Runs | CPU s, all runs | CPU s, longest run |
|---|---|---|---|---|
| kawa_sar | convert | 5 | 2,887 | 618 |
| kawa_sar | restart | 1 | 683 | 683 |
| kawa_sar | settle | 5 | 109 | 27 |
| kawa_sar | trim | 45 | 3,772 | 127 |
| kawa_sar | shift | 40 | 4,578 | 152 |
| kawa_sar | probe | 5 | 297 | 76 |
| kawa_sar | noise | 5 | 41 | 10 |
| crossings | settle | 3 | 75 | 30 |
| crossings | trim | 24 | 2,397 | 137 |
| crossings | shift | 24 | 2,950 | 156 (one run without a figure) |
| crossings | noise | 3 | 27 | 10 |
| cdac | cdac_bridge, with and without the planted fault | 10 | 3 | 0 |
| all | | 170 | 17,818 (297 minutes) | |

convert misses its 10 minutes by 18 s at its longest corner; restart meets its 12 minutes. The whole sign-off takes 297 minutes of CPU, 117 minutes over the 180 aimed at (the run of 0c36c79 before the shift bench was rewritten took 355). The trim and shift benches hold most of it, because the frontend adds 364 transistors to every decision they simulate. A 2-core machine would need about 150 minutes of wall time, over CI's 120-minute limit. Both misses are listed in signoff/pending.

## Running it

The project needs these tools on the machine: ngspice 45 (with d_cosim and the vlnggen script), Verilator, Yosys, Icarus Verilog, Magic, Netgen and KLayout, Python 3 with the packages in requirements.txt (gdstk draws the DAC), the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off tool. signoff judges every row of the specification at every corner, and the drawn DAC's DRC, LVS and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

On a fresh machine, from the repository's root:

```
make setup && make convert
```

builds the logic and the DAC layout, then runs the whole converter on transistors at the typical corner, which takes about 12 minutes on one core (the command says so before it starts). It prints each code with its ideal value, the trim code at each DONE and the other figures. signoff's own table follows, in which the power and agree rows have no figure yet. The command fails only when the run itself fails, that is when its measurement finds no complete table of four conversions. `make restart` runs the restart bench the same way (about 16 minutes). The tests run with

```
make test
```

CI runs `bash .ci/run`, which installs what it uses, builds from source, runs the tests above, then `signoff run` on every configuration in signoff/ (kawa_sar, cdac and crossings), prints the ngspice CPU time of every run and then signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: sampler, cdac, drive_enable, driver, driver_lsb, comparator, trim_array; frontend joins the samplers, drivers and DAC, and kawa_sar_core joins frontend with the comparator, trim array, kit cells and estimated wire loads; sar_logic wraps the Verilated logic for d_cosim |
| rtl/ | sar_logic.sv and its co-simulation wrapper |
| layout/ | the gdstk script that draws the DAC, and the script that makes its picture |
| benches/ | ngspice decks: convert, restart, settle, trim, shift, probe, noise and cdac_bridge |
| measure/ | post scripts of the whole-circuit runs (codes, ready time, power, trim), the settle bench's device voltages, and the CPU table that CI prints |
| sizing/ | gm/ID, switch and delay sweeps, with the small tables they write |
| signoff/ | the configurations (kawa_sar with the locked limits, cdac, crossings) and the pending list |
| tests/ | tests of the measurements and the logic, their cases, and the planted layout fault |
| doc/ | design review, the DAC layout picture, and a note for each design failure met in doc/notes/ |

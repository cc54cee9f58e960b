# kawa-sar

kawa-sar is a 10-bit, 500 kS/s differential SAR ADC hard macro for a microcontroller on IHP SG13G2. Each input is sampled by bootstrapped NMOS switches onto the MSB array of its own split-capacitor DAC (two 5-bit cap_cmim arrays joined by a bridge capacitor) while the top plates are held at VRST. The converter then decides one bit per 8 MHz clock cycle, driving each bottom plate to VREF or ground, and a PMOS-input StrongARM comparator reads the two MSB top plates. A 6-bit capacitive trim array on the comparator's internal nodes is found at every start-up by the same successive-approximation register. The logic is one SystemVerilog state machine, simulated inside the transistor-level runs through ngspice's d_cosim and Verilator.

```
            VREF      VRST                        CLK  RST_N
              |         |                           |     |
 VINP --+--[sampler P]--+--> top_mp --+      +--------------------+
        |   bootstrap   |             |      |      sar_logic     |--> READY, DONE
        |  [driver x11]-+--[cdac P]   +----->|  16 cycles/conv.   |--> DOUT[9:0]
        |                  M | bridge | L    |  start-up trim     |--> TRIM[5:0]
        |                             v      +--------------------+
        |                      [comparator]--cmp-->   |  |  |
        |                       |  di_p, di_n          |  |  +-- bits, hiz to drivers
        |                      [trim_array]<-- trim, search
 VINN --+--[sampler N]--+--> top_mn --+           clkb = OR(CLK, en_n)
            [driver x11]-+--[cdac N]
```

## Results

Every figure below is from the transistor schematic with estimated wire loads (the DAC is not drawn yet), simulated on 2026-12-21 with `signoff sim` (convert, restart and settle at typ) and with a whole `signoff run` in a fresh clone (every corner and mismatch sample). The bench and corner that made each figure are named beside it. CI repeats these runs at every corner on each landing, and its `signoff run` table is the record.

| Row | Limit | Figure | Run |
|---|---|---|---|
| codes_typ: largest code error of four DC inputs (codes 51, 384, 639, 972) | 4 LSB | 0 LSB, every code exact | convert, typ |
| codes: the same at every corner | 4 LSB | 1 LSB at slow_hot, 0 at slow_cold and fast_hot; fast_cold stops during calibration (open) | convert, all five corners |
| ready: cycles from reset release to READY | 64 | 53.8 | convert, four corners |
| trim code found with one input threshold raised 30 mV | above 32 | 45 (fast_hot) to 52 (slow_cold) | convert, four corners |
| settle: sampled error after a full-scale step | 0.5 LSB | 0.0023 LSB (typ) to 0.058 LSB (fast_hot) | settle, all five corners |
| analog power (VDD, VREF, VRST; logic not included) | 60 uW with the logic | 7.2 uW | convert, typ |
| offset_mismatch: residual offset after calibration, 8 mismatch samples | 2 mV | 1.05 mV worst (fast_hot) | trim, all five corners |
| offset_raw: offset before trim (stated) | none | -3.3 to +2.5 mV | trim, all five corners |
| offset_shift: residual with one input threshold raised 30 mV | 2 mV | 1.27 mV worst (slow_hot) | shift, all five corners |
| trim_range: smaller reach of the end codes | 45 mV | 49.2 mV (slow_cold) to 72.6 mV (fast_hot) | trim, all five corners |
| noise: input-referred, an estimate from .noise | 500 uV | 200 uV worst (fast_hot) | noise, all five corners |
| offset kept while temperature or supply moves (own row) | 2 mV | 13.0 mV worst (slow_cold), not met | shift, all five corners |
| input 20 mV beyond either end of full scale | 1023 and 0 | 1023 and 0 | restart, typ |
| cycles to READY after RST_N is pulled low in a conversion | 64 | 53.8 | restart, typ |

The model rows (SNDR, DNL, INL, agreement), the power row (it needs the routed logic's power), the logic's bench, reset test and flow, and the drawn DAC are not built yet. They are listed in signoff/pending with the rows that are not met: the convert run at fast_cold, which stops during calibration, and the offset left when the trim found at start-up is kept while temperature or supply moves.

## Running it

The project needs these tools on the machine: ngspice 45 (with d_cosim and the vlnggen script), Verilator, Yosys, Icarus Verilog, Python 3 with the packages in requirements.txt, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off tool. signoff judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

On a fresh machine, from the repository's root:

```
make setup && make convert
```

builds the logic and runs one conversion bench at the typical corner, printing each code with its ideal value, the trim code and the other figures. The tests run with

```
make test
```

CI runs `bash .ci/run`, which installs what it uses, builds from source, runs the tests above, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: sampler, cdac, driver, comparator, trim_array; kawa_sar_core joins them with estimated wire loads; sar_logic wraps the Verilated logic for d_cosim |
| rtl/ | sar_logic.sv and its co-simulation wrapper |
| benches/ | ngspice decks: convert, restart, settle, trim, shift, noise |
| measure/ | the whole-circuit runs' measurements (codes, ready time, power), run as post scripts |
| sizing/ | gm/ID, switch and delay sweeps, with the small tables they write |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, and a note for each design failure met in doc/notes/ |

Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the locked limits and the plan. They worked concrete cases by hand and in Python, without circuit simulation, and reported only faults they could show. The landed first circuit was reviewed a second time, by reading its netlists, benches and waveforms with single-bench runs where a case needed one, a profile of the whole-circuit run and an RTL bench of random resets. That round added R1 to R9 below. A third review of the whole specification as built added R10 to R17, R18 came from the crossing run that stalled, and R19 from the first runs of the stress bench. The table keeps each finding with its fix and the run that covers it. Where a run has not been made yet, the table says so.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With the input sampled on the LSB array too, an input at code 972 grounds all 31 LSB units on the first trial and L falls to about -0.53 V for 625 ns. The L reset switch then conducts and its junction is forward biased, which moves the code by 4 to 6 LSB.
     - breaks codes
     - The input is sampled on the MSB array and one sampling unit on M (32 units), which is grounded during conversion. The LSB plates are held at ground while tracking, so L stays between 0.29 and 1.18 V.
     - convert prints the lowest voltage of each L and M node at every corner. At typ, L stays between 0.28 and 1.20 V through the bit cycles and dips to -0.059 V for a moment at the start of track, when the LSB plates are grounded while the reset switch holds L. M reaches -0.10 V in the bit cycles and -0.26 V for a few ns as the first trial is driven.
   * - 2
     - A binary search driven by the sign of the offset ends on the level below it, so the residual can reach a whole step (2.3 mV at a corner with a 2.4 mV step), over the 2 mV limit.
     - breaks offset rows
     - A search unit on di_n shifts every level by half a step during the search and is released at READY, so the code found rounds to the nearest level. The step is budgeted as 2R/63.
     - trim and shift at every corner, 8 mismatch samples each
   * - 3
     - The trim's gain is (dC/C)·ID/gm of the input pair. With a plain switched tail the overdrive spreads by 3.1 across corners, so a trim sized for the weak corner gives too coarse a step at the strong one.
     - breaks trim_range or offset rows
     - The comparator is sized to keep the spread of the trim range within 2.2. A seventh trim bit is the fallback, as an architecture change reviewed again.
     - trim_range, offset_mismatch and offset_shift at all five corners
   * - 4
     - A kit NOR of CLK and the enable holds a PMOS-tail StrongARM in reset for the half cycle meant for evaluation, so bit 9 is decided before its trial is driven.
     - breaks codes
     - The comparator clock is clkb, active low, made by a kit OR of CLK and the active-low enable.
     - convert at typical; the trim bench clocks the comparator the same way
   * - 5
     - At 1.32 V with the input at 0.9 V the boosted gate reaches about 2.1 V, and at the start of track a switch whose plate was left at 0 V sees Vgd near 1.8 V for a fraction of a nanosecond.
     - loses margin (reliability)
     - The bound of VDD + 0.1 V applies to Vgs, Vgd and Vds of every device. Gate to bulk and well to substrate of a device with its channel formed are excluded. The gate-discharge path is cascoded.
     - settle prints the worst Vgs, Vgd and Vds of the sampler over the whole run, including the first 2 ns of track. Vgs and Vgd stay within VDD + 0.1 V at every corner, but the boot-gate cascode sees up to 1.49 V (slow_cold) for a moment as track ends, which is listed as open
   * - 6
     - A separate agreement bench would run the whole circuit twice at every corner and break the 30-minute CI target.
     - loses margin (CI time)
     - The agreement is printed by convert's own post script, which runs the model at the same corner.
     - CI wall time and convert's CPU time at each landing
   * - 7
     - DONE pulsed on a change of DOUT in one place and at cycle 13 in another, so a reader waiting for a change stalls on a steady input.
     - cosmetic
     - DONE pulses at cycle 13 of every conversion.
     - convert reads every code at its DONE pulse
   * - 8
     - READY was counted as cycle 56, where 2 + 4 + 6·8 is 54.
     - cosmetic
     - READY rises at cycle 55 at the latest, with the search unit released on the same edge.
     - convert (ready)
   * - R1
     - The trim is found at one supply and temperature and kept. Its input-referred value follows ID/gm of the input pair while a threshold offset does not, so a 30 mV offset cancelled at -40 C and 1.08 V returns as 3 mV after a 10% change of ID/gm, and as 7.5 mV (over 4 LSB) after 25%. Every bench calibrates and measures at the same corner, so no row shows it.
     - breaks offset rows in use
     - The case holds: with the inn device's threshold raised 30 mV and the code found at slow_cold, warming to 125 C left 12.2 mV and raising VDD to 1.32 V left 9.2 mV (shift bench, slow_cold, no mismatch). The logic now tracks the trim in cycle 14 of every conversion, with both top plates at VRST. The comparator makes one probe decision with the search unit on, at the current code (down probe) or one above it (up probe). Seven probes of one kind form a block, which moves the code by one step when five of them ask for it. A moving block is repeated and a holding one switches to the other probe. There is no up probe at code 63 and no down move at 0. The trim and the search unit change only on the edges that start cycles 14 and 15, and DOUT, DONE and READY keep their timing.
     - The logic test checks the probe sequence, the vote and the trim timing against an ideal comparator whose offset moves both ways. shift replays the rule on transistors after the temperature and then the supply move: 1.125 mV worst (slow_cold) over 8 mismatch samples at every corner, against 13.0 mV before (2026-12-22). probe shows the probe's trip point moving by less than 0.05 mV between code 0 and code 1023 on the plates, at every corner. convert prints the trim code at each DONE.
   * - R2
     - convert has no mismatch, so the right trim code is near mid-scale, and a core that connects TRIM[5:0] in reverse order still ends near mid-scale and passes. The trim and shift benches have the offset but not the core's connections.
     - hides a broken calibration
     - convert raises the threshold of the inn input device by 30 mV, which needs a trim code above mid-scale, with the code limits unchanged. At typ the logic found code 48 and all four codes were exact.
     - convert at every corner (trim_code and the codes)
   * - R3
     - trim_range falls to 43.6 mV at ss, 1.08 V and -40 C with bcs capacitors, because the MIM trim units follow the capacitor corner and the input pair's ID/gm the transistor corner, and no corner pairs them.
     - breaks trim_range at a crossing
     - Every trim unit, in both banks and the search unit, grew from 1.2 to 1.28 um square (2.7 fF, 14% more area). No seventh bit was added. The crossings configuration holds the pairings as corners of their own (section below).
     - trim in the crossings configuration: reach 46.6 to 47.0 mV at slow_cold_bcs, and 88.4 to 89.0 mV at fast_hot_wcs, a step 2R/63 of at most 2.83 mV with the residual at or under 1.18 mV, 8 mismatch samples each; 52.7 to 78.7 mV at the five corners (2026-12-22)
   * - R4
     - trim, shift and noise put ideal 0 V sources in place of the 22 drivers and bare switches in place of the samplers.
     - breaks the bench rule
     - The samplers, drive enables, 22 drivers and the DAC with their wiring are one level, frontend, which kawa_sar_core and every bench include. trim, shift, noise and probe instantiate it with the bits low, track low and the top plates in reset, and apply the trip voltage as the samplers' reset levels, VRST +- vd/2 through 10 Ohm. noise counts only the comparator's and the trim array's generators, referred from the top-plate difference.
     - trim, shift, noise and probe at the five corners, and trim, shift and noise at the three crossings
   * - R5
     - settle checked device voltages on the P sampler alone. In its first trial the N-side L node reaches 1.23 V at slow_cold, over VDD + 0.1 V across the N-side top_l reset switch, whose gate is grounded in hold.
     - loses margin (reliability)
     - settle's post script reads every transistor of both samplers from their netlist and reports the largest Vgs, Vgd and Vds in steady track and hold (row sampler_stress) and over the whole run (stress_peak_v). The top_l reset is now a cascode pair with the cascode's gate at VDD, 0.5 um each so that the conducting cascode adds about 1 fF to CpL. The transient peaks at the edges of track are not mended and are listed (the boot-gate cascode and the top_l cascode, 1.44 to 1.67 V).
     - settle at every corner, both samplers: steady margin 0.0998 V worst (slow_hot), peak 1.44 V (slow_hot) to 1.67 V (fast_cold), extracted DAC, 2026-12-22
   * - R6
     - convert stopped with 'timestep too small' at fast_cold during calibration, so codes and ready had no figure there.
     - breaks codes and ready at fast_cold
     - convert and restart run at reltol 1e-5 with `set xtrtol=7`, which keeps the truncation tolerance that ngspice otherwise cuts to 1 with XSPICE devices.
     - convert at fast_cold ran through: code error 1 LSB, READY after 53.8 cycles, trim code 49 (schematic DAC, 2026-12-22)
   * - R7
     - convert took 23 minutes of CPU at one corner and restart 29, because the 22 drivers held 792 of about 1,100 transistors, and CI would pass the 120-minute limit on a 2-core machine.
     - breaks CI on a smaller machine
     - The hiz release delay and the enable moved into one drive_enable block a side. The MSB and sampling-unit drivers are a nand, a nor and the output pair, and the LSB drivers, which never go to high impedance, a cell of their own (driver_lsb) whose plates stay grounded until the enable rises. The NMOS lag and the soft PMOS turn-on stay in the gate sizes. 248 transistors in place of 792.
     - convert took 10.7 to 12.4 minutes of CPU a corner on the extracted DAC and restart 15.6 minutes (2026-12-22), against 10 and 12 budgeted, so the budget is still missed and listed; CI prints the CPU time of every run, and the README keeps the table
   * - R8
     - DONE and DOUT change on the same edge, so a host that latches DOUT on the rising edge of DONE has no hold margin.
     - loses margin (integration)
     - The datasheet is to state the capture rule: DOUT is sampled on the rising edge of CLK while DONE is high.
     - not covered yet: the datasheet and the logic's self-checking bench are not written, and both are listed as open
   * - R9
     - Icarus shows every output unknown until the first clock edge if RST_N is declared low at time zero, and its $isunknown is wrong on concatenations.
     - hides or fakes a reset-test result
     - The reset test is to pull RST_N low after time zero, judge the outputs from then on and check each port separately.
     - not covered yet: the Icarus reset test is not written and is listed as open
   * - R10
     - OpenSTA adds a pin's unconditional internal-power table on top of the state-dependent table that applies for the kit flops (sg13g2_dfrbpq_1, typical Liberty). An idle register reports 62.6 fJ a cycle, the sum of two tables of about 31.5 fJ, where the flop's transistor netlist draws 19.3 fJ at 8 MHz. Without the unconditional table on the 115 pins that also have state tables the logic reads 31.0 uW instead of 49.8.
     - misstates the power row by 19 uW
     - The logic's power is to be taken with a Liberty copy, made at build time by a committed generator, in which each table without a condition gets the condition of the states that the other tables leave. Idle flops with D = Q = 0 and 1, a toggling flop and the clock gate, each simulated from the kit's transistor netlist at the Liberty's slew and load, are to read between 1 and 2 times that figure.
     - flow/liberty.py writes the copy (81 groups given a condition, 10 removed on the typical file), and the power bench takes the logic's power with it: 21.2 uW where the kit's Liberty gives 32.5 uW for the same gated logic. The same bench's cross-check gave ratios of 1.09 and 1.63 for the idle flop with D = Q = 0 and 1, 1.34 for the toggling flop, and 1.08 and 1.05 for the clock gate disabled and enabled, within the row cell_power_ratio's 1 to 2 (signoff sim power, commit 7b6b787, 2026-12-23).
   * - R11
     - The 74 registers take their clock every cycle, though DOUT, TRIM, the code and the tracking registers change at most once a conversion and the register trial repeats what the count holds.
     - loses margin (power 57.9 of 60 uW)
     - DOUT and the tracking registers (code, up and probes) are to be clock-gated through the platform's OPENROAD_CLKGATE module (sg13g2_lgcp_1), registers that repeat the count are to be dropped, and the logic is to stay within 15 uW at typical. TRIM, search, track, rst_top and the reset synchroniser keep their own edges.
     - DOUT and code, up and probes sit behind two sg13g2_lgcp_1 cells, and trial is decoded from the count in conversion and from the probe counter in the search, so the logic has 64 registers in place of 74. The RTL's simulations use rtl/openroad_clkgate.sv, a latch model of the gate. A random-input Icarus run of 200,000 cycles gave outputs equal to the ungated logic's in every cycle (a scratch run, not kept). The logic bench (0 failures in 97,307 checks), the reset test, the flow bench (0 route violations, setup slack 8.69 ns, hold slack 0.116 ns at the fast corner) and the gate-level power bench run on it. The logic reads 21.2 uW, over the 15 uW budget after four recorded attempts (see the note on the clock tree power), a miss listed in signoff/pending.
   * - R12
     - At the start of every track the LSB plates fall from the last code to ground while L's reset switch (about 12 kOhm through its cascode) holds it. L falls to -0.35 V at typ and fast_hot, forward-biasing the junctions on L, and the top_l reset cascode sees Vgd of 1.67 V for 4 to 10 ns at every corner.
     - breaks reliability each conversion
     - The LSB bits of both sides are to be cleared at the edge that decides bit 0, while L and M float, and the top plates reset one edge later, so that a floating L returns to about VRST for every code.
     - rtl/sar_logic.sv clears the LSB bits at the bit-0 edge and raises rst_top at the next edge. The logic bench checks rst_top low in cycle 13 and the plates in cycles 13 to 15 (0 failures in 99,491 checks, and 2,930 failures on the previous RTL). The calibration view holds the LSB plates at ground, and probe (0.025 mV at five corners) and view_check (0 mV) hold. The stress bench's lowest L is 0.25 to 0.26 V at the five corners, and the top_l reset cascode no longer appears among its worst devices (signoff sim, 2026-12-23). convert prints lowest_l_v, held at -0.1 V or above by the row lowest_l at five corners.
   * - R13
     - At the end of track boot_bottom is grounded late, so the boot-gate discharge cascode carries contention current at Vds up to 1.49 V (slow_cold).
     - breaks reliability (hot carriers)
     - boot_bottom is to be grounded early, on hold_late.
     - A 2.5 um device on hold_late grounds boot_bottom, and the discharge turns on two stages later on hold_4. On settle the cascode's largest Vds is 0.80 to 0.87 V at the five corners against 1.35 to 1.49 V before, settle's error is 0.0003 to 0.086 LSB and the drivers still turn on 1.3 ns or more after the sampling switches are off (signoff sim, 2026-12-23). The samplers' largest voltage on the stress bench is within the limit at typ and the fast corners and 1.185 V at the slow corners, 10 to 20 ps at the start of track, listed in signoff/pending with the row device_stress.
   * - R14
     - Near full scale the first trial takes M to -0.13 V (-0.28 V for an input beyond full scale), and after the latch resolves the input PMOS keeps a Vgs of 1.42 to 1.46 V for 55 to 58 ns at fast_cold. No bench measures it.
     - breaks reliability, unmeasured
     - The comparator's devices are to be measured with the samplers' over whole conversions and mended, or listed with the duration. The mend chosen grounds di early: once the output latch holds the decision, the comparator resets itself (tail released, di and lat grounded) until clkb rises. It adds a hold latch of three kit cells and a nand2_2 that drives the reset devices, and no port. Only releasing the tail would leave the tail and the winning di at VDD.
     - A scratch bench of the comparator alone gave an input pair at 1.50 V (typ) to 1.62 V (fast_cold) for 55 to 60 ns before the mend. On the stress bench, with M at -0.33 V on the first trial beyond positive full scale, the comparator's largest device voltage is 1.159 V (slow_cold) to 1.390 V (fast_hot), within VDD + 0.1 V at the five corners, where the row comparator_stress holds it (signoff sim, 2026-12-23). The decision comes 0.09 to 0.21 ns later, noise reads 102 to 193 uV (103 to 195 before), and probe and view_check are unchanged. The kit standard cells inside the comparator are left out of the measure.
   * - R15
     - The model's trim step uses only the P side's current, so with the 30 mV shift it is 1.22 times too large and the model's trim codes are 2 to 4 below the transistors' (44 against 47 at typ). The agree row passed with the trim three codes off, and at fast_hot the model read every code one high.
     - hides model errors
     - The step is to use the mean of both sides' currents, and convert's post script is to print the model's trim code against the transistors' with a project row of at most one code at every corner.
     - The model tracks the transistors' trim code at all five corners (47 at typ, 46 at slow_hot, 51 at slow_cold, 47 at fast_cold, 44 at fast_hot), and reads 51, 384, 639 and 972 at each, where the transistors read one code lower at slow_hot (signoff sim convert at each corner with the decks and model of commit 7b6b787, 2026-12-23). The row model_trim holds the difference within 1 code at five corners.
   * - R16
     - The whole sign-off took 297 to 433 minutes of CPU, so a 2-core machine needs over 2.5 hours against CI's 120 minutes. trim and shift held 72% of it, and in a trim run 71% of each time point was the static frontend (22 drivers and two bootstrap circuits) evaluated during calibration.
     - breaks CI on a smaller machine
     - trim, shift and probe simulate the calibration view: the extracted DAC with both top-plate resets (the level dac_array, which the frontend is built from) and each bottom plate held by its driver's output pair in the state that the logic leaves, with the driver logic, the drive enables and the samplers left out. This narrows R4. What the view leaves out is common-mode (the bootstrap capacitors, the drivers' gates and wells), which becomes offset only through asymmetry, so the view_check bench runs the whole frontend and the view side by side with the inn threshold raised 30 mV, at trim code 47 with the search unit on, once with every plate grounded and once after code 1023, and the project row view_trip holds the two trip points within 0.1 mV. convert, restart, settle and noise keep the whole frontend.
     - view_check at the five corners: the view's trip points equal the whole frontend's at the bisection's 0.01 mV in both states, with trip points from -5.47 mV (fast_hot) to +6.80 mV (slow_cold) (fresh-clone run of ecc3d1b confined to two cores, 2026-12-23). The trim bench took 28 to 31 s of CPU a mismatch sample at typ against 82 to 90 s with the whole frontend, run side by side (signoff sim, 2026-12-22). In the run of ecc3d1b trim and shift took 3,263 s of CPU against 11,564 s on the whole frontend in the run of 9a6017c, and the whole sign-off 191.1 minutes against the 180 of the plan. The two-core fresh-clone run of 17bbae1, with the same analog decks, took 164.4 minutes (the README's CPU table).
   * - R17
     - Smaller faults: convert's post script defaults its input shift to 30 mV, a second copy of the deck's value. The logic bench's reset check leaves out en_n, search, TRIM and DOUT while RST_N is held. A top-reset comment gives gate_m at -0.2 V where slow_cold shows +0.11 V (N) and -0.17 V (P). The datasheet does not say that DNL and INL are end-point figures.
     - cosmetic to hides an error
     - Read the shift from the run, check every output in reset, correct the comment, state the definition.
     - measure/convert.py reads input_shift_v from the run's log and fails without it. The logic bench checks en_n, search, TRIM and DOUT while RST_N is held (0 failures in 97,307 checks, commit 7b6b787). The top-reset comment gives the slow_cold figures of the review, not rerun here. The datasheet calls DNL and INL end-point figures.
   * - R18
     - The benches fed VDD through 1 Ohm with no decoupling on the macro, which a user of the macro would expect to find there. The shift run at slow_cold_bcs, mismatch sample 7, stopped with 'timestep too small' in the latch's regeneration. The review ran the same sample through with 10 pF of decoupling beside the 1 Ohm, and with an ideal supply.
     - breaks a crossing row; misstates the supply
     - The macro carries its own decoupling, the cell decap (an NMOS gate capacitor of about 10 pF, 800 um2), on VDD in kawa_sar_core. Every bench that has a supply puts it beside the 1 Ohm of the pin. The pin resistance stays at 1 Ohm.
     - shift at slow_cold_bcs ran all 8 mismatch samples through on the calibration view with the decap, sample 7 with a residual of 0.75 mV and a drift residual of 0.85 mV (signoff sim, 2026-12-22). The calibration view and the decap came in together, and the run did not separate their effects. On the view the same stall then appeared at fast_cold in trim and shift with or without the decap, so it is not a supply effect: trim and shift now run with a step limit of 0.08 ns in place of 0.1 ns (see the note on the trim testbench's timestep stalls). In the fresh-clone run of ecc3d1b (two cores, 2026-12-23) every trim and shift run of both configurations went through with no stalled cycle, all 8 samples at slow_cold_bcs among them; since the mismatch draws follow the order of the devices, which the bench change of that commit moved, its sample 7 is no longer the draw that stalled.
   * - R19
     - The stress bench, which measures every transistor of the samplers, top-plate resets, drive enables, drivers, comparator and trim array over a conversion, found further devices over VDD + 0.1 V. The drivers' long-channel PMOS (0.15/2 um in the MSB drivers, 0.3/1 um in the LSB drivers) dump their channel charge on small internal nodes as they switch, so the MSB drivers' down_1 falls to -2.9 V (4.1 V Vds at typ, 5.5 V at fast_hot) and the LSB drivers' down rises to 1.56 V. The drive enables' starved inverters take track_1 to -0.67 V (1.87 V Vgs). In the top-plate reset gate_m rose about 0.6 ns before kick lifted low_rail back to ground (1.46 V at typ), and top_m's overshoot of about 0.95 V, when the plates of a lower bit rise before those of the bit above fall, stood 1.32 V from gate_m at slow_hot. The comparator's output latch left a stack node floating (1.53 V for 61 ns at fast_cold), and its kit nand2 cells still reach 1.37 V at typ for a moment as the latch flips. At 1.08 V, logic edges take the samplers, the top-plate resets and the trim array's search switch 5 to 75 mV over the limit for 10 to 40 ps.
     - breaks reliability at edges
     - The top-plate reset raises gate_m through nand(rst_top, kick) and holds gate_m about 0.2 VDD below ground instead of 0.3 VDD. No stack node of the top-plate reset or the comparator floats when its upper device turns off. The drivers and drive enables are to do their delaying with long devices that never switch, and the edges at 1.08 V are open.
     - The top-plate resets are within the limit at typ, slow_hot and the fast corners, and 1.197 V at slow_cold for 30 ps. The comparator's own transistors are within it everywhere (row comparator_stress). The drivers, drive enables, the output latch's kit cells (1.23 to 1.51 V) and the edges at 1.08 V are listed in signoff/pending with the row device_stress (two-core fresh-clone run of 0e58d8c, 2026-12-23).

Crossing corners
----------------

The corners of the sign-off configuration move transistors and passives together. The crossings configuration pairs them the other way and covers the supply and temperature ends that no sign-off corner combines, and runs the short benches there (settle, trim, shift and noise, with 8 mismatch samples for trim and shift). Every crossing case is a row of its own, with the limit of the matching row of the specification.

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 8 10 46

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
     - Case
   * - fast_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
     - fast and hot at the low supply
   * - slow_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - weakest trim reach: lowest ID/gm of the input pair with the smallest MIM units
   * - fast_hot_wcs
     - ff
     - 1.32 V
     - 125 C
     - wcs
     - coarsest trim step: highest ID/gm with the largest MIM units

Slow transistors hot with bcs passives were not made a corner. The trim reach is smaller cold than hot at ss, the settling is slowest with wcs capacitors (slow_hot), and the noise is largest with fast transistors hot, so that pairing bounds no row. At ff and 125 C with wcs capacitors the reach was 75.6 mV at 1.08 V against 87.0 mV at 1.32 V (trim, no mismatch, 1.26 um units), so the coarsest step is at 1.32 V.

The table gives the worst figure over the 8 mismatch samples of trim and shift, from the crossings configuration's `signoff run` in fresh clones of commits ecc3d1b and 17bbae1 confined to two cores, which gave the same figures (2026-12-23, extracted DAC, trim units of 1.28 um, trim and shift on the calibration view with the tracking replayed, settle and noise on the whole frontend). CI runs the whole configuration on every landing.

.. list-table::
   :header-rows: 1
   :widths: 16 8 18 14 14 6 14

   * - Corner
     - Bench
     - Figure
     - Worst
     - Limit
     - Met
     - Samples
   * - fast_hot_low
     - settle
     - error_lsb
     - 0.0593 LSB
     - 0.5 LSB
     - yes
     - nominal
   * - fast_hot_low
     - trim
     - residual_mv
     - 0.925 mV
     - 2 mV
     - yes
     - 8 samples
   * - fast_hot_low
     - trim
     - range_mv
     - 67.6 mV
     - 45 mV (at least)
     - yes
     - 8 samples
   * - fast_hot_low
     - noise
     - input_noise_uv
     - 189 uV
     - 500 uV
     - yes
     - nominal
   * - fast_hot_low
     - shift
     - residual_mv
     - 1.25 mV
     - 2 mV
     - yes
     - 8 samples
   * - fast_hot_low
     - shift
     - residual_drift_mv
     - 1.25 mV
     - 2 mV
     - yes
     - 8 samples
   * - slow_cold_bcs
     - settle
     - error_lsb
     - 0.0007 LSB
     - 0.5 LSB
     - yes
     - nominal
   * - slow_cold_bcs
     - trim
     - residual_mv
     - 0.625 mV
     - 2 mV
     - yes
     - 8 samples
   * - slow_cold_bcs
     - trim
     - range_mv
     - 46.6 mV
     - 45 mV (at least)
     - yes
     - 8 samples
   * - slow_cold_bcs
     - noise
     - input_noise_uv
     - 106 uV
     - 500 uV
     - yes
     - nominal
   * - slow_cold_bcs
     - shift
     - residual_mv
     - 0.85 mV
     - 2 mV
     - yes
     - 8 samples
   * - slow_cold_bcs
     - shift
     - residual_drift_mv
     - 1.05 mV
     - 2 mV
     - yes
     - 8 samples
   * - fast_hot_wcs
     - settle
     - error_lsb
     - 0.0673 LSB
     - 0.5 LSB
     - yes
     - nominal
   * - fast_hot_wcs
     - trim
     - residual_mv
     - 1.225 mV
     - 2 mV
     - yes
     - 8 samples
   * - fast_hot_wcs
     - trim
     - range_mv
     - 88.3 mV
     - 45 mV (at least)
     - yes
     - 8 samples
   * - fast_hot_wcs
     - noise
     - input_noise_uv
     - 190 uV
     - 500 uV
     - yes
     - nominal
   * - fast_hot_wcs
     - shift
     - residual_mv
     - 1.55 mV
     - 2 mV
     - yes
     - 8 samples
   * - fast_hot_wcs
     - shift
     - residual_drift_mv
     - 1.25 mV
     - 2 mV
     - yes
     - 8 samples

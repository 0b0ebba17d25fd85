Design review of the plan
=========================

The first table holds the review of the plan, which was made before any design work began. Each
row gives the failing case, its severity, the fix in the plan or the reason for none, and the
test or run that covers it. The device tables, sizing and the CI timing record cover several rows
in part, and sizing's predictions are in the last section. Every row not yet covered names the
part of the work that will bring its test. The second table holds the review of the change
after study F2 and of the layout floorplan, and the third a case raised by a second review of
the plan.

.. list-table:: Findings of the review of the plan
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - Identifier
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - Built from unit instances, code 5 errs +0.18 dB at tt and +0.28 dB at ss on ihp-sg13g2,
       so the ss corner fails ±0.25 dB at schematic level. The 2.5 GHz part comes from on and off
       load cascodes having different drain capacitance (about 0.35 fF a unit), and longer
       channels made it worse (+0.44 dB at ss, bandwidth 2.3 GHz).
     - serious
     - Study F1 uses unit instances. The architecture, section 1.5, gives the two error terms,
       budgets the worst corner at 0.18 dB at schematic level and tt plus 3σ inside 0.35 dB, and
       names ΔC_u·R as the quantity to reduce. The device tables carry the off-state drain
       capacitance.
     - In part. The device tables carry the off-state drain capacitance of the device as the
       schematics draw it, and ``test_off_state_drain_capacitance_follows_the_device_as_drawn``
       in tests/test_lut.py holds it within 2% of a separate AC simulation on both kits and
       shows that a device drawn without drain area differs by more. The sizing command
       (``vastra size``) predicts both error terms of every code at every corner from the
       units' admittances on and off, and chooses against them (results below). On the
       schematic the ac bench gives a worst corner of −0.112 dB on ihp-sg13g2 (ff_rhigh) and
       −0.042 dB on sky130A (ss), inside the 0.18 dB plan (schematic figures below).
   * - R2
     - A fixed IBIAS loses 1.7 dB of gain across the resistor corner, and ss_rlow gives 5.8 to
       5.9 dB on ihp-sg13g2. Compression was budgeted at ss, the easiest corner, while ff_rhigh
       gives 0.75 to 0.88 dB at 150 mV on ihp-sg13g2 and ff at −40 °C gives 1.07 dB on sky130A.
     - serious
     - IBIAS is the chip's resistor-tracking reference, modelled in the benches by an ideal
       voltage over the kit's resistor of the load's width. Each row is budgeted at the corner
       where it binds (the architecture, section 1.4).
     - The sizing command (``vastra size``) sets the drop from the gain at ss_rlow and the
       pair's density from the 1 dB point at ff_rhigh. The ac and p1db benches measure every
       corner on the schematic, and ``make verify`` in CI compares tt and ss with the
       prediction (schematic figures below).
   * - R3
     - At 1.08 V and ss on ihp-sg13g2 the stack needs 0.15 V of tail, 0.25 V of pair and 0.67 V
       of cascode VGS. With VCAS at 1.0 V the pair gets 0.20 V, below its 0.225 V VDSAT, and the
       ss_rlow gain falls to 4.98 dB.
     - serious
     - The stack counts gate voltages. VCAS comes from the replica branch and is referenced to
       VDD. A DC study at ss and ff_rhigh settles the stack before sizing.
     - In part. Sizing solves the stack at every corner from the tables and refuses a point
       where a node runs out of headroom (``test_the_stack_is_refused_where_a_node_runs_out_of_headroom``).
       The predicted stack is in the results below, and the DC study of the schematic at every
       corner follows it.
   * - R4
     - A plain diode reference sits at VDS = VGS (0.31 to 0.49 V) while the tails sit at 0.14 to
       0.15 V. The tail current fell 14 to 25% short, and with a 2 µm² unit the ss_rlow gain was
       5.90 dB.
     - serious
     - IBIAS feeds a replica unit whose tail sits at the real tails' drain voltage, and the
       sizing reads the tail current at the tail's real VDS. Sizing reads each tail's gate
       voltage at its own VDS and corner.
     - In part. The DC study below compares each unit tail with the replica's at every corner
       (within 0.15%), and the op bench's current with the prediction at tt and ss. The
       comparison by the verification command (``vastra verify``) is not built yet.
   * - R5
     - With tt tables only, verification at ss would fail a sound design, or a wider tolerance
       would hide the other_kit_table fault. The kits' tables give ID/W within 3.5 to 7% at the
       same gm/ID, so gain, bandwidth and current move less than their tolerances under the swap
       (0.15 to 0.48 dB, 9 to 11%).
     - serious
     - The device tables take a corner, and sizing predicts and verification compares at each
       corner. The comparison adds the operating point (pair VGS 0.65 V on ihp-sg13g2 against
       0.87 V on sky130A at gm/ID 9). The fault's patch bypasses the table header check and says
       so.
     - In part. Each table is built at one corner of the limits file, and ``make tables``
       builds all five. ``test_slow_corner_lowers_and_fast_corner_raises_the_current`` in
       tests/test_lut.py checks the order of the corners on each kit, and
       ``test_reader_refuses_another_kit_corner_or_length`` checks that the reader refuses a
       table of another kit, corner, length or device. The fault other_kit_table patches sizing
       to read the other kit's tables of the nearest lengths past the header check. On both kits
       sizing then refuses every candidate (no design closes), so the fault is caught by
       sizing's own check and never reaches the operating-point comparison of ``vastra
       verify``, which ``make verify`` runs on the clean design at tt and ss.
   * - R6
     - cell24_cut_to_12 could not register, because the step-error row failed on the clean
       design of both kits. Patching the sizing input would let sizing re-solve R for 30 units,
       so the 2.9 dB loss would never appear.
     - serious
     - The patch edits the committed .param after sizing (24 to 12 units, R and unit current
       kept). Code 1 then errs −0.37 dB, caught by the step-error row, and by the gain row on a
       kit whose gain margin is under 2.92 dB. The fault stays open while its catcher row is open.
     - cell24_cut_to_12 patches the committed vga_fine.param and is caught on both kits by
       step_error on the schematic (−3.15 dB at ss on sky130A). The gain margins at ss_rlow are
       0.84 dB on ihp-sg13g2 and 0.61 dB on sky130A, both under 2.92 dB, so the gain row would
       catch it too.
   * - R7
     - The sky130A step error at −40 °C was blamed on VCAS, but sweeping VCAS from 1.0 to 1.6 V
       left +0.56 to +0.64 dB with wide devices. The error is the cold pair's output conductance,
       +0.15 dB with unit instances and +0.10 dB with pair and cascodes at 0.3 µm.
     - serious
     - Pair length is a sizing variable, chosen against the step error at the cold corners with
       R high.
     - On sky130A sizing compares pair lengths of 0.15 and 0.3 µm against every corner's step
       error, ff_rhigh included (results below). On ihp-sg13g2 it keeps 0.13 µm, because study
       F2 found a longer pair worse. On the schematic the cold corners err −0.027 dB (sky130A,
       ff_rhigh) and −0.112 dB (ihp-sg13g2, ff_rhigh).
   * - R8
     - CI could not finish in 60 minutes on two cores. The work that runs one worker a core came
       to about 99 minutes there, and one p1db amplitude at 1 ps over 6 ns took 106 s on
       ihp-sg13g2 (17 s on sky130A), about 53 core-minutes for one bisection at five corners.
     - serious
     - The budget is kept in core-minutes and timed on two CPUs, with a target of 50 minutes.
       The transient runs at 5 ps over 3.2 ns (8.9 s). The other_kit_table fault runs
       verification at tt with the ac bench only.
     - Partly covered now by the CI timing record, written with the unit cell of each kit.
       Each landing that adds a bench or a fault adds its timing there.
   * - R9
     - At code 4 of the coarse stage 15 of 16 units switch, and built from the fine unit code 4
       erred +0.30 dB at tt and +0.47 dB at ss. Its ratio moves by about 8.4·σ_u dB, so the
       Monte Carlo row needs σ_u near 1%.
     - serious
     - The coarse stage gets its own budget and a larger unit (the architecture, section 2),
       recorded in this document before it is sized.
     - Not built yet. The coarse-stage sizing.
   * - M1
     - The ``rebuilt`` check of the .param file compared the file with itself, because sizing
       wrote the committed copy in place.
     - minor
     - Sizing writes its output under build, and ``rebuilt`` compares the committed copy with it.
     - Sizing writes under build, and each fine configuration's ``[[rebuilt]]`` entries hold the
       committed vga_fine.param, vga_unit.param and vga_fine.bias.sp equal to the fresh build.
       Both passed in the CI run of the sizing commit.
   * - M2
     - IBIAS and the input common mode came from a hand-kept include.
     - minor
     - Sizing writes them to the bias include, and the configuration names that file under
       ``[spice] include``.
     - Sizing writes vga_fine.bias.sp with the reference voltage, the reference resistor, the
       input common mode and VCAS, and both fine configurations name it
       under ``[spice] include``, where the op bench reads it.
   * - M3
     - A 2 µm² tail on ihp-sg13g2 gives σ_u ≈ 3.6% at gm/ID 13, above the 2.9% that the
       mismatch budget allows.
     - minor
     - The budget asks for about 3 µm² of tail gate area.
     - In part. Sizing takes the tail's length from a 200-sample Monte Carlo of one tail at
       its W/L, aiming at 2% (results below). The 40-sample run of the fine-stage benches is not
       built yet.
   * - N1
     - The input common mode should be that of a like stage (about 0.9 V on ihp-sg13g2), with
       on-chip AC coupling.
     - not taken
     - For one stage the input common mode is an operating condition, set by sizing and stated
       in the datasheet. AC coupling would cost about 0.5 dB of gain on ihp-sg13g2 by estimate
       (1 pF in series against about 60 fF of gate). The chain release decides the coupling.
     - Sizing writes the input common mode into vga_fine.bias.sp (results below).
   * - N2
     - ``signoff sim`` has no seed option, so ``--seed 7`` does nothing.
     - not taken
     - ``signoff sim --help`` lists ``--seed SEED``, another draw of samples. Verification
       passes it on and prints the seed used.
     - Not built yet. The verification command (``vastra verify``).
   * - N3
     - A locked ``NAME:*`` row in the project's pending list can hide a regression.
     - not taken
     - signoff says such a row covers nothing by itself, and a run with only
       ``vga_fine_sky130:*`` listed and a failing spec row ended SIGNOFF FAIL.
     - No project test is needed, because the behaviour belongs to signoff.

.. list-table:: Findings of the review of the change after study F2, and of the layout floorplan
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - Identifier
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - C1
     - The VCAS window at ss_rlow on ihp-sg13g2 is 70 mV wide just under a 1.08 V supply, and a
       replica cascode that tracks VGS narrows it. A ±50 mV tolerance in verification was wider
       than the window.
     - serious
     - VCAS is referenced to ground and held at the centre of the window that every corner
       shares, within ±25 mV, generator included. Sizing gives its distance to both edges at
       every corner, and verification holds it to 20 mV.
     - In part. The sizing command (``vastra size``) places VCAS at the centre of the common
       window and refuses a point where VCAS lies less than 25 mV inside any corner's window
       (``test_vcas_one_millivolt_outside_its_band_is_refused_and_inside_passes`` in
       tests/test_size.py). The schematic's VCAS regulator and its spread over mismatch are in
       the DC study below. The 20 mV tolerance of ``vastra verify`` is not built yet.
   * - C2
     - The compensation device's on-state capacitance was not budgeted. At 0.13 µm length it
       takes the ss bandwidth from 4.4 to about 3.2 GHz.
     - serious
     - The on-state capacitance enters both poles before and after the device is sized, the
       tables give its gate capacitance with source and drain at VCAS and at ground, and a
       narrow, long device is preferred.
     - In part. Sizing reads the device's gate capacitance from the tables at its bias, on and
       off, in both poles and in the step error. ``test_compensation_device_capacitance_on_sg13g2``
       in tests/test_lut.py holds those two table values within 3% of an AC simulation. The ac
       bench's bandwidth at ss is not built yet.
   * - C3
     - Sizing the compensation at the slow corners over-corrects the cold ones, because its
       swing rises 15 to 19% from ss to ff at −40 °C.
     - minor
     - The compensation is sized against every corner, centred between ss_rlow and ff_rhigh.
     - Sizing sets the compensation width so that the worst step errors at ss_rlow and
       ff_rhigh are equal and opposite, and checks every corner (results below).
   * - C4
     - On sky130A the compensation device costs bandwidth, and it stays depleted only while VCAS
       is near VDD.
     - minor
     - VCAS stays within 400 mV of VDD on sky130A, and R trades gain margin for bandwidth.
     - Sizing takes VDD less 400 mV as the lower edge of each sky130A corner's VCAS window. With
       VDD at 1.60 V at ss and 1.95 V at ff, the common window is 1.55 to 1.60 V, so VCAS at
       1.575 V has exactly 25 mV to each edge and no slack. The on-state capacitance is read from
       the tables at the output's real voltage.
   * - C5
     - A longer tail at the same width goes further into triode (on ihp-sg13g2 at 60 µA,
       18 × 0.75 µm has a VDSAT of 0.216 V at a VDS of 0.113 V at ss).
     - minor
     - W and L grow together, and the mismatch coefficient comes from a tail of the chosen W/L.
     - Sizing keeps the tail's W/L from its VDSAT and takes the shortest tail length whose
       200-sample Monte Carlo (``vastra.mismatch``) meets 2% with 5% to spare. The Monte Carlo
       is compared with a hand calculation in tests/test_mismatch.py.
   * - L1
     - 20 fF of output wiring a side cannot be reached at a 10 µm pitch. A naive 6 × 7 array
       carries 40 to 50 fF a side on sky130A.
     - serious
     - The allowance comes from floorplan arithmetic, with row pairs mirrored about a shared
       output channel and a grounded shield between OUTP and OUTN.
     - In part. specs/vga_fine.toml holds the run length (312 µm) and the capacitance per µm
       of each kit, which give 25.3 fF a side on sky130A and 20.6 fF on ihp-sg13g2 in the layout
       pole. The layout's extracted capacitance report is not built yet.
   * - L2
     - sky130A binds the bandwidth, not ihp-sg13g2: 40 fF of wiring gives 2.68 GHz at ss.
     - serious
     - Sizing holds a post-layout pole with the allowance to 3.1 GHz at ss, which lowers R on
       sky130A.
     - Sizing refuses a point whose layout pole at ss is under 3.1 GHz
       (``test_a_figure_just_past_its_target_is_refused_by_row_and_corner``). On sky130A that
       pole binds the unit current (results below).
   * - L3
     - An allowance inside the prediction breaks the comparison in verification, because the
       schematic has no wiring.
     - serious
     - Sizing writes a schematic pole, which verification compares, and a post-layout pole.
     - In part. The prediction holds ``bandwidth_ghz`` without wiring and ``layout_pole_ghz``
       with it, and ``test_gain_and_poles_match_the_hand_calculation`` checks both against
       1/(2π·R·C_out). The comparison in ``vastra verify`` is not built yet.
   * - L4
     - Removing the per-unit ring breaks the signed-off unit cell, which passes the latch-up
       rule only through its own ring.
     - serious
     - Every unit carries a contacted substrate-tap rail along its VSS edge, shared where units
       abut, and the array's outer ring is the one that guard_ring_removed deletes.
     - Not built yet. The fine stage's layout.
   * - L5
     - Minimum-width output trunks on ihp-sg13g2 drop about 25 mV to the far unit, which takes
       the output margin at ss below 0.2 V.
     - minor
     - Spine and resistor link at least 1 µm wide, resistors tapped at the middle, and the far
       unit's drop in the headroom check.
     - Sizing subtracts I·R/8 of a 1 µm trunk (specs/vga_fine.toml) from the output's headroom
       at every corner. The trunk itself is not drawn yet.

.. list-table:: Cases from a second review of the plan
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - Identifier
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - S1
     - The Monte Carlo step error compares codes taken from different mismatch samples. In
       ngspice alterparam takes effect only after reset, and reset redraws the models' random
       mismatch, so code 0 would be measured on one virtual chip and code 5 on another. With
       σ_u = 2.9% the unit term would grow from 0.134·σ_u to √(1/42 + 1/24)·σ_u = 0.256·σ_u
       (3σ of 0.19 dB instead of 0.10 dB), and the single replica tail adds more.
     - serious
     - All six codes of one sample must be measured on one draw of mismatch. The code pins are
       driven from voltage sources changed with alter, without reset, or the run must keep its
       draw across reset. The ac bench must carry a test that code 0 measured twice in one
       sample gives the same gain.
     - The ac bench measures code 0 twice in each sample, and benches/ac_post.py refuses a
       sample whose two gains differ by more than 0.001 dB. All 40 samples of both kits passed
       in the sign-off runs of commit e02e4b3.

The case was tried on one sky130A nfet_01v8 of 1 µm by 0.15 µm at tt_mm with the deck
doc/studies/mismatch_reset.sp (ngspice 45), which prints the drain current twice and then after
each of two resets. Without a seed option the current changed at every reset, so the case holds
for a plain ngspice run. With ``.option seed=7`` the four currents were equal (26.18 µA), because
each reset draws the same sequence again. The sign-off command's help on the specification says
that each of its runs is one sample, with a fixed seed, and keeps its mismatch across alterparam
and reset. The ac bench must still carry the test above, because the equality rests on the seed
and not on the bench.

Sizing results
--------------

The figures below are predictions from the device tables, not simulations. They were written by
``vastra size vga-fine --kit KIT --spec specs/vga_fine.toml`` on commit 2382ac6, and the tables
were made from build/KIT/vga_fine.prediction.json by doc/studies/prediction_tables.py. The
simulations that check them come with the fine-stage schematic and its benches.

Every row of the specification is met at every corner with the margins of specs/vga_fine.toml,
as far as the prediction goes. The binding figures differ by kit.

- On sky130A the layout pole at ss binds the unit current (3.13 GHz against 3.1 GHz), and the
  VCAS window is 1.55 to 1.60 V at ff and ss, so VCAS at 1.575 V has exactly the 25 mV of review
  finding C1 to each edge and no slack (C4).
- On ihp-sg13g2 the stack binds. VCAS lies 33 mV inside the ss_rlow window, and the tail sits
  69 mV short of its VDSAT at ss_rlow against the 70 mV that specs/vga_fine.toml allows. The tail
  is 80.8 µm by 0.5 µm, because in weak inversion its VDSAT no longer falls with width and
  sizing stops at the density where gm/ID reaches nine tenths of its greatest value. Its
  17 fingers take the unit cell to 422 µm² in one row, so 43 units in that form would come to
  about 18,200 µm² of the 20,000 µm² area row.
- On both kits the capacitive step-error term is negative at code 5 once the compensation is in,
  and it offsets the resistive term of +0.08 to +0.18 dB.

.. list-table:: Chosen point
   :header-rows: 1

   * - Quantity
     - sky130A
     - ihp-sg13g2
   * - unit current at tt
     - 59.0 µA
     - 49.8 µA
   * - load drop
     - 0.374 V
     - 0.312 V
   * - load resistor
     - 5.73 × 4.06 µm, 302 Ω at tt
     - 2 × 2.035 µm, 298 Ω at tt
   * - pair
     - 1.01 × 0.15 µm, 1 finger
     - 1.105 × 0.13 µm, 1 finger
   * - cascodes
     - 1.01 × 0.15 µm, 1 finger
     - 1.105 × 0.13 µm, 1 finger
   * - tail
     - 11.94 × 0.5 µm, 3 fingers
     - 80.835 × 0.5 µm, 17 fingers
   * - compensation
     - 0.68 × 0.15 µm, 1 finger
     - 0.34 × 0.26 µm, 1 finger
   * - tail current spread (200 samples, seed 7)
     - 1.89%
     - 1.52%
   * - input common mode
     - 1.157 V
     - 0.770 V
   * - VCAS
     - 1.5750 V
     - 1.0432 V
   * - reference
     - 0.4 V over 5.73 × 118.565 µm
     - 0.4 V over 2 × 61.875 µm

.. list-table:: Predicted figures on sky130A
   :header-rows: 1

   * - Corner
     - Gain
     - Bandwidth (schematic, layout)
     - Worst step error
     - Code 5 terms (resistive, capacitive)
     - Supply current
     - Input 1 dB point
     - Phase spread
   * - tt
     - 8.91 dB
     - 4.66, 3.85 GHz
     - -0.013 dB (code 5)
     - +0.082, -0.095 dB
     - 2.65 mA
     - 229 mV
     - 1.35°
   * - ss
     - 8.05 dB
     - 3.75, 3.13 GHz
     - -0.028 dB (code 5)
     - +0.076, -0.104 dB
     - 2.26 mA
     - 255 mV
     - 1.31°
   * - ss_rlow
     - 6.60 dB
     - 4.89, 4.10 GHz
     - +0.025 dB (code 5)
     - +0.088, -0.063 dB
     - 3.00 mA
     - 311 mV
     - 1.07°
   * - ff
     - 9.61 dB
     - 5.86, 4.79 GHz
     - +0.023 dB (code 5)
     - +0.102, -0.079 dB
     - 3.16 mA
     - 209 mV
     - 1.30°
   * - ff_rhigh
     - 10.81 dB
     - 4.45, 3.63 GHz
     - -0.024 dB (code 5)
     - +0.106, -0.130 dB
     - 2.39 mA
     - 176 mV
     - 1.60°

.. list-table:: Predicted stack at code 0 on sky130A
   :header-rows: 1

   * - Corner
     - Tail node
     - Pair drain
     - Output
     - Headroom of tail, pair, cascode, output
     - VCAS window
     - VCAS above the low edge, below the high edge
   * - tt
     - 0.203 V
     - 0.600 V
     - 1.426 V
     - 66, 262, 702, 414 mV
     - 1.400 to 1.800 V
     - 175, 225 mV
   * - ss
     - 0.199 V
     - 0.578 V
     - 1.226 V
     - 35, 209, 484, 256 mV
     - 1.313 to 1.600 V
     - 262, 25 mV
   * - ss_rlow
     - 0.163 V
     - 0.545 V
     - 1.226 V
     - -27, 192, 499, 318 mV
     - 1.333 to 1.600 V
     - 242, 25 mV
   * - ff
     - 0.214 V
     - 0.629 V
     - 1.576 V
     - 100, 311, 858, 517 mV
     - 1.550 to 1.950 V
     - 25, 375 mV
   * - ff_rhigh
     - 0.239 V
     - 0.653 V
     - 1.576 V
     - 138, 320, 844, 460 mV
     - 1.550 to 1.950 V
     - 25, 375 mV

.. list-table:: Candidates compared on sky130A
   :header-rows: 1

   * - Pair
     - Cascode, width against the pair
     - Compensation length
     - Tail node at ss
     - Worst step error
     - Outcome
   * - 0.15 µm
     - 0.15 µm, 0.6
     - 0.15 µm
     - 0.2 V
     - -0.040 dB (ss)
     - meets every target
   * - 0.15 µm
     - 0.15 µm, 1
     - 0.15 µm
     - 0.2 V
     - -0.029 dB (ss)
     - meets every target
   * - 0.15 µm
     - 0.3 µm, 0.6
     - 0.15 µm
     - 0.2 V
     - +0.234 dB (ss_rlow)
     - supply_current at tt: 4.78 mA against 3.60 mA
   * - 0.15 µm
     - 0.3 µm, 1
     - 0.15 µm
     - 0.2 V
     - -0.050 dB (ff_rhigh)
     - meets every target
   * - 0.3 µm
     - 0.15 µm, 0.6
     - 0.15 µm
     - 0.2 V
     - +0.049 dB (ss_rlow)
     - meets every target
   * - 0.3 µm
     - 0.15 µm, 1
     - 0.15 µm
     - 0.2 V
     - -0.043 dB (ff_rhigh)
     - supply_current at tt: 3.95 mA against 3.60 mA
   * - 0.3 µm
     - 0.3 µm, 0.6
     - 0.15 µm
     - 0.2 V
     - +0.058 dB (ss_rlow)
     - supply_current at ff: 3.67 mA against 3.60 mA
   * - 0.3 µm
     - 0.3 µm, 1
     - 0.15 µm
     - 0.2 V
     - +0.047 dB (ss_rlow)
     - supply_current at tt: 4.22 mA against 3.60 mA

.. list-table:: Predicted figures on ihp-sg13g2
   :header-rows: 1

   * - Corner
     - Gain
     - Bandwidth (schematic, layout)
     - Worst step error
     - Code 5 terms (resistive, capacitive)
     - Supply current
     - Input 1 dB point
     - Phase spread
   * - tt
     - 8.40 dB
     - 4.07, 3.56 GHz
     - -0.021 dB (code 5)
     - +0.113, -0.134 dB
     - 2.24 mA
     - 193 mV
     - 1.83°
   * - ss
     - 7.35 dB
     - 3.60, 3.16 GHz
     - +0.061 dB (code 5)
     - +0.171, -0.110 dB
     - 2.04 mA
     - 214 mV
     - 1.61°
   * - ss_rlow
     - 6.66 dB
     - 4.27, 3.76 GHz
     - +0.097 dB (code 5)
     - +0.180, -0.084 dB
     - 2.44 mA
     - 233 mV
     - 1.43°
   * - ff
     - 8.74 dB
     - 4.53, 3.95 GHz
     - -0.047 dB (code 5)
     - +0.088, -0.135 dB
     - 2.46 mA
     - 189 mV
     - 1.90°
   * - ff_rhigh
     - 9.33 dB
     - 3.83, 3.33 GHz
     - -0.094 dB (code 5)
     - +0.083, -0.177 dB
     - 2.06 mA
     - 176 mV
     - 2.11°

.. list-table:: Predicted stack at code 0 on ihp-sg13g2
   :header-rows: 1

   * - Corner
     - Tail node
     - Pair drain
     - Output
     - Headroom of tail, pair, cascode, output
     - VCAS window
     - VCAS above the low edge, below the high edge
   * - tt
     - 0.111 V
     - 0.374 V
     - 0.888 V
     - -8, 57, 316, 113 mV
     - 0.975 to 1.177 V
     - 69, 134 mV
   * - ss
     - 0.106 V
     - 0.363 V
     - 0.768 V
     - -47, 35, 188, 27 mV
     - 0.999 to 1.076 V
     - 44, 32 mV
   * - ss_rlow
     - 0.086 V
     - 0.346 V
     - 0.768 V
     - -69, 26, 196, 58 mV
     - 1.010 to 1.080 V
     - 33, 37 mV
   * - ff
     - 0.130 V
     - 0.396 V
     - 1.008 V
     - 32, 66, 422, 203 mV
     - 0.965 to 1.280 V
     - 78, 237 mV
   * - ff_rhigh
     - 0.146 V
     - 0.411 V
     - 1.008 V
     - 50, 75, 417, 174 mV
     - 0.954 to 1.246 V
     - 89, 203 mV

.. list-table:: Candidates compared on ihp-sg13g2
   :header-rows: 1

   * - Pair
     - Cascode, width against the pair
     - Compensation length
     - Tail node at ss
     - Worst step error
     - Outcome
   * - 0.13 µm
     - 0.13 µm, 0.6
     - 0.26 µm
     - 0.1 V
     - -0.155 dB (ff_rhigh)
     - VCAS window at ss: VCAS 1.077 V lies 3 mV inside 1.057 to 1.080 V, against 25 mV
   * - 0.13 µm
     - 0.13 µm, 0.6
     - 0.26 µm
     - 0.11 V
     - not reached
     - the pair's drain: the pair leaves saturation at every VCAS up to VDD at ss_rlow
   * - 0.13 µm
     - 0.13 µm, 0.6
     - 0.26 µm
     - 0.12 V
     - not reached
     - the pair's drain: the pair leaves saturation at every VCAS up to VDD at ss
   * - 0.13 µm
     - 0.13 µm, 1
     - 0.26 µm
     - 0.1 V
     - +0.092 dB (ss_rlow)
     - stack at the tail at ss_rlow: -81 mV of headroom against -70 mV
   * - 0.13 µm
     - 0.13 µm, 1
     - 0.26 µm
     - 0.11 V
     - +0.096 dB (ss_rlow)
     - meets every target
   * - 0.13 µm
     - 0.13 µm, 1
     - 0.26 µm
     - 0.12 V
     - +0.100 dB (ss_rlow)
     - VCAS window at ss: VCAS 1.047 V lies 24 mV inside 1.010 to 1.071 V, against 25 mV


Trials towards the bias
-----------------------

The bias of section 1.3 is not drawn yet. One realisation of VCAS was tried first on ihp-sg13g2,
where the window is narrowest: a PMOS copy of IBIAS from VDD into an rppd of the reference's
type, sized for 1.043 V at the tt current. The ratio of the two resistors holds VCAS against the
resistor corner, but the copy does not hold its current. doc/studies/vcas_mirror.py ran one
operating point at each corner (ngspice 45, on commit fd2a11d) and gave these VCAS:

.. list-table:: VCAS from a PMOS copy into rppd on ihp-sg13g2
   :header-rows: 1

   * - PMOS W/L (um)
     - corner
     - VDD
     - VCAS
   * - 4/0.5
     - tt
     - 1.2 V
     - 0.922 V
   * - 4/0.5
     - ss
     - 1.08 V
     - 0.844 V
   * - 4/0.5
     - ss_rlow
     - 1.08 V
     - 0.830 V
   * - 4/0.5
     - ff
     - 1.32 V
     - 0.975 V
   * - 4/0.5
     - ff_rhigh
     - 1.32 V
     - 0.981 V
   * - 40/0.5
     - tt
     - 1.2 V
     - 0.962 V
   * - 40/0.5
     - ss
     - 1.08 V
     - 0.923 V
   * - 40/0.5
     - ss_rlow
     - 1.08 V
     - 0.918 V
   * - 40/0.5
     - ff
     - 1.32 V
     - 0.985 V
   * - 40/0.5
     - ff_rhigh
     - 1.32 V
     - 0.986 V
   * - 40/2
     - tt
     - 1.2 V
     - 0.979 V
   * - 40/2
     - ss
     - 1.08 V
     - 0.899 V
   * - 40/2
     - ss_rlow
     - 1.08 V
     - 0.889 V
   * - 40/2
     - ff
     - 1.32 V
     - 1.014 V
   * - 40/2
     - ff_rhigh
     - 1.32 V
     - 1.015 V

Only the two ff corners of the longest copy reach the common window of 1.010 to 1.076 V, and
every other case falls below it, by up to 180 mV at ss_rlow and by 31 mV at tt even with the
longest copy. The copy works at a source-drain voltage well under its diode's, so its current falls
short, and at 1.043 V and ss it would have only 37 mV. A copy in saturation cannot reach 1.043 V from
a 1.08 V supply, so VCAS on ihp-sg13g2 needs a loop whose output device may work in triode, as
section 1.3 allows. That loop, the replica's tail loop and the stage's schematic are the next
work.

A second trial held the replica's tail current on ihp-sg13g2. IBIAS flows into the replica's
cascode drain, a 1 µm source follower from that node drives the tail-gate line, and one
diode-connected tail finger loads the line. VCM and VCAS were ideal at the committed bias
include. doc/studies/tail_loop.py ran one operating point at each corner (ngspice 45, on commit
a2e3e86) and printed the replica's nodes beside sizing's prediction:

.. list-table:: The replica tail loop on ihp-sg13g2 against the prediction
   :header-rows: 1

   * - corner
     - tail node
     - predicted
     - pair drain
     - predicted
     - tail gate
     - predicted
     - cascode drain
   * - tt
     - 0.112 V
     - 0.111 V
     - 0.368 V
     - 0.374 V
     - 0.281 V
     - 0.299 V
     - 0.772 V
   * - ss
     - 0.109 V
     - 0.106 V
     - 0.364 V
     - 0.363 V
     - 0.248 V
     - 0.274 V
     - 0.727 V
   * - ss_rlow
     - 0.088 V
     - 0.086 V
     - 0.347 V
     - 0.346 V
     - 0.264 V
     - 0.290 V
     - 0.763 V
   * - ff
     - 0.128 V
     - 0.130 V
     - 0.382 V
     - 0.396 V
     - 0.282 V
     - 0.293 V
     - 0.756 V
   * - ff_rhigh
     - 0.145 V
     - 0.146 V
     - 0.397 V
     - 0.411 V
     - 0.274 V
     - 0.286 V
     - 0.735 V

The loop settles at every corner, with 0.36 to 0.40 V across the replica's cascode. The tail node lies
within 3 mV of the prediction and the pair's drain within 14 mV. The tail gate sits 11 to 26 mV
below the prediction, inside the 50 mV tolerance of the operating point, but the gap is the
largest of the three and points at the tail table's interpolation in weak inversion. The loop's
stability with the decoupled tail line is not studied yet.

DC study of the fine-stage schematic
------------------------------------

The stage's schematic on each kit holds the bias of doc/vga_fine.md: a PMOS mirror on IBIAS, the
replica with a source follower on the tail line, and a VCAS regulator. Two trials above led to
it. A third regulator had a PMOS input pair and an NMOS mirror load. On ihp-sg13g2 at ss_rlow its
operating point settled with VCAS at 0.71 V, because the input pair's drain sat 37 mV from its
source and the loop could not leave that state. A stronger load removed that state, but the
output could then not rise far enough to shut the pass device at ff, and VCAS ran 36 mV above
its target there. The regulator in the schematic has an NMOS input pair at about half of VCAS and
a PMOS mirror load, so its output reaches both ends of the pass device's range.

The tables below come from the op bench on the schematic (``signoff sim
signoff/vga_fine_KIT.toml op --schematic``) and from doc/studies/dc_study.py, which runs each
corner's deck again with the stack's devices probed, on commit 8786e9f with the schematics,
sizes and bench of the commit that adds this section. Headroom is VDS less the model's VDSAT. The
unit tail is compared with the replica's tail. The VCAS window is sizing's. The last column is
the compensation device of cell XC1, its gate voltage to its source and drain less its threshold,
with the unit on the load (code 0) and dumped (code 5).

.. list-table:: The stack of vga_fine on sky130A at code 0
   :header-rows: 1

   * - corner
     - tail node
     - pair drain
     - output
     - VCAS
     - VCAS window
     - headroom of tail, pair, cascode
     - unit tail against replica
     - compensation VGS less VT, on and dumped
   * - tt
     - 0.202 V
     - 0.601 V
     - 1.428 V
     - 1.5749 V
     - 1.400 to 1.800 V
     - 71, 263, 705 mV
     - +0.00%
     - -1095, +822 mV
   * - ss
     - 0.200 V
     - 0.580 V
     - 1.236 V
     - 1.5724 V
     - 1.313 to 1.600 V
     - 46, 210, 496 mV
     - -0.03%
     - -1276, +663 mV
   * - ss_rlow
     - 0.169 V
     - 0.550 V
     - 1.246 V
     - 1.5712 V
     - 1.333 to 1.600 V
     - -5, 194, 519 mV
     - -0.09%
     - -1265, +668 mV
   * - ff
     - 0.212 V
     - 0.629 V
     - 1.574 V
     - 1.5748 V
     - 1.550 to 1.950 V
     - 102, 312, 856 mV
     - +0.03%
     - -944, +943 mV
   * - ff_rhigh
     - 0.238 V
     - 0.654 V
     - 1.576 V
     - 1.5752 V
     - 1.550 to 1.950 V
     - 140, 322, 844 mV
     - +0.03%
     - -942, +944 mV

.. list-table:: The stack of vga_fine on ihp-sg13g2 at code 0
   :header-rows: 1

   * - corner
     - tail node
     - pair drain
     - output
     - VCAS
     - VCAS window
     - headroom of tail, pair, cascode
     - unit tail against replica
     - compensation VGS less VT, on and dumped
   * - tt
     - 0.113 V
     - 0.384 V
     - 0.889 V
     - 1.0530 V
     - 0.975 to 1.177 V
     - -6, 65, 308 mV
     - +0.09%
     - -612, +683 mV
   * - ss
     - 0.110 V
     - 0.372 V
     - 0.777 V
     - 1.0477 V
     - 0.999 to 1.076 V
     - -41, 41, 190 mV
     - +0.08%
     - -723, +566 mV
   * - ss_rlow
     - 0.090 V
     - 0.352 V
     - 0.772 V
     - 1.0467 V
     - 1.010 to 1.080 V
     - -65, 30, 195 mV
     - +0.02%
     - -727, +563 mV
   * - ff
     - 0.129 V
     - 0.406 V
     - 1.000 V
     - 1.0564 V
     - 0.965 to 1.280 V
     - 31, 75, 403 mV
     - +0.12%
     - -471, +828 mV
   * - ff_rhigh
     - 0.147 V
     - 0.424 V
     - 1.007 V
     - 1.0573 V
     - 0.954 to 1.246 V
     - 51, 87, 403 mV
     - +0.14%
     - -465, +833 mV

The stack closes at every corner on both kits. The thinnest node on ihp-sg13g2 is the tail at
ss_rlow, 65 mV short of its VDSAT against the 70 mV that specs/vga_fine.toml allows, with the pair
30 mV into saturation there. On sky130A the tail at ss_rlow is 5 mV short. The compensation
device is depleted with its unit on, by 0.47 V or more, and inverted when it is dumped, by
0.56 V or more, at every corner on both kits. Every unit tail carries the replica's current
within 0.15%. VCAS lies inside every corner's window on both kits.

doc/studies/vcas_spread.py ran the tt deck with the kits' mismatch sections at seeds 1 to 40:

.. list-table:: VCAS over mismatch at tt
   :header-rows: 1

   * - Kit
     - Mean
     - Sigma
     - Range
     - Band of review finding C1
   * - sky130A
     - 1.5751 V
     - 6.4 mV
     - 1.5634 to 1.5895 V
     - 1.550 to 1.600 V
   * - ihp-sg13g2
     - 1.0528 V
     - 3.6 mV
     - 1.0448 to 1.0596 V
     - 1.018 to 1.068 V

On sky130A VCAS holds its ±25 mV band with 3σ and the corners' spread of 4 mV. On ihp-sg13g2 the
corners put VCAS 4 to 14 mV above the centre. The likeliest cause is the PMOS copy that feeds the
reference resistor, which works at another source-drain voltage than its diode, but that was not
isolated. With 3σ of 10.8 mV the band is held
at ff_rhigh by less than 1 mV. A longer mirror would take that offset down, and it is the first
thing to change if the band must have margin.

doc/studies/op_against_prediction.py compared the op bench with sizing's prediction:

.. list-table:: The op bench against the prediction on sky130A
   :header-rows: 1

   * - corner
     - figure
     - simulated
     - predicted
     - distance
     - tolerance
   * - tt
     - pair VGS
     - 0.9551 V
     - 0.9543 V
     - +0.7 mV
     - 50 mV
   * - tt
     - tail node
     - 0.2019 V
     - 0.2027 V
     - -0.7 mV
     - 50 mV
   * - tt
     - VCAS
     - 1.5749 V
     - 1.5750 V
     - -0.1 mV
     - 20 mV
   * - tt
     - output common mode
     - 1.4283 V
     - 1.4255 V
     - +2.8 mV
     - 50 mV
   * - tt
     - supply current at code 0
     - 2.785 mA
     - 2.772 mA
     - +0.5%
     - 10%
   * - ss
     - pair VGS
     - 0.9566 V
     - 0.9585 V
     - -1.9 mV
     - 50 mV
   * - ss
     - tail node
     - 0.2004 V
     - 0.1985 V
     - +1.9 mV
     - 50 mV
   * - ss
     - VCAS
     - 1.5724 V
     - 1.5750 V
     - -2.6 mV
     - 20 mV
   * - ss
     - output common mode
     - 1.2364 V
     - 1.2255 V
     - +10.8 mV
     - 50 mV
   * - ss
     - supply current at code 0
     - 2.323 mA
     - 2.360 mA
     - -1.6%
     - 10%

.. list-table:: The op bench against the prediction on ihp-sg13g2
   :header-rows: 1

   * - corner
     - figure
     - simulated
     - predicted
     - distance
     - tolerance
   * - tt
     - pair VGS
     - 0.6566 V
     - 0.6586 V
     - -1.9 mV
     - 50 mV
   * - tt
     - tail node
     - 0.1134 V
     - 0.1114 V
     - +1.9 mV
     - 50 mV
   * - tt
     - VCAS
     - 1.0530 V
     - 1.0432 V
     - +9.8 mV
     - 20 mV
   * - tt
     - output common mode
     - 0.8889 V
     - 0.8880 V
     - +1.0 mV
     - 50 mV
   * - tt
     - supply current at code 0
     - 2.355 mA
     - 2.342 mA
     - +0.5%
     - 10%
   * - ss
     - pair VGS
     - 0.6596 V
     - 0.6644 V
     - -4.8 mV
     - 50 mV
   * - ss
     - tail node
     - 0.1104 V
     - 0.1056 V
     - +4.8 mV
     - 50 mV
   * - ss
     - VCAS
     - 1.0477 V
     - 1.0432 V
     - +4.5 mV
     - 20 mV
   * - ss
     - output common mode
     - 0.7767 V
     - 0.7680 V
     - +8.7 mV
     - 50 mV
   * - ss
     - supply current at code 0
     - 2.095 mA
     - 2.134 mA
     - -1.8%
     - 10%

Every figure lies within the tolerances of specs/vga_fine.toml. The largest distance is VCAS on
ihp-sg13g2 at tt, 9.8 mV against 20 mV, for the reason above.

Schematic figures from the benches
----------------------------------

The ac and p1db benches ran on the schematic with ``signoff sim signoff/vga_fine_KIT.toml ac
p1db --schematic --samples 0`` on commit e02e4b3, and the op bench's current is the largest over
the six codes from the DC study's run. The rows are the specification's. Every binding row is
met at every corner on both kits. The input capacitance, a stretch row, is not.

.. list-table:: The schematic of vga_fine on sky130A
   :header-rows: 1

   * - Corner
     - Gain
     - Bandwidth
     - Worst step error
     - Phase spread
     - Input capacitance
     - Input 1 dB point
   * - tt
     - 9.02 dB
     - 4.64 GHz
     - −0.020 dB
     - 1.35°
     - 63.1 fF
     - 245 mV
   * - ss
     - 8.11 dB
     - 3.74 GHz
     - −0.042 dB
     - 1.35°
     - 61.3 fF
     - 264 mV
   * - ss_rlow
     - 6.61 dB
     - 4.85 GHz
     - +0.006 dB
     - 1.12°
     - 61.8 fF
     - 305 mV
   * - ff
     - 9.73 dB
     - 5.83 GHz
     - +0.021 dB
     - 1.28°
     - 64.9 fF
     - 230 mV
   * - ff_rhigh
     - 10.93 dB
     - 4.43 GHz
     - −0.027 dB
     - 1.58°
     - 64.5 fF
     - 192 mV

.. list-table:: The schematic of vga_fine on ihp-sg13g2
   :header-rows: 1

   * - Corner
     - Gain
     - Bandwidth
     - Worst step error
     - Phase spread
     - Input capacitance
     - Input 1 dB point
   * - tt
     - 8.60 dB
     - 4.05 GHz
     - −0.044 dB
     - 1.85°
     - 105.7 fF
     - 227 mV
   * - ss
     - 7.44 dB
     - 3.58 GHz
     - +0.028 dB
     - 1.65°
     - 99.4 fF
     - 236 mV
   * - ss_rlow
     - 6.84 dB
     - 4.24 GHz
     - +0.069 dB
     - 1.44°
     - 100.9 fF
     - 248 mV
   * - ff
     - 9.07 dB
     - 4.51 GHz
     - −0.064 dB
     - 1.91°
     - 111.6 fF
     - 223 mV
   * - ff_rhigh
     - 9.54 dB
     - 3.81 GHz
     - −0.112 dB
     - 2.13°
     - 110.2 fF
     - 217 mV

The sign-off runs of the same commit drew 40 mismatch samples at tt. The signed worst step
error's mean less and plus three sigma was −0.079 and −0.002 dB on ihp-sg13g2 and −0.193 and
+0.143 dB on sky130A, against ±0.35 dB.

The figures lie close to the prediction of build/KIT/vga_fine.prediction.json. Gain is 0.01 to
0.33 dB above it, bandwidth within 1% below it, and the worst step error within 0.04 dB on both
kits. The 1 dB point is up to 41 mV above the prediction's, and 6 mV below it on sky130A at
ss_rlow, where the prediction is not the binding corner. The quasi-static pair with an ideal
tail is a rough model of compression and errs mostly on the safe side at ff_rhigh. The input capacitance is 61 to 65 fF on sky130A and 99 to 112 fF on ihp-sg13g2,
against the stretch row's 50 fF, because each input drives the gates of 43 pairs.

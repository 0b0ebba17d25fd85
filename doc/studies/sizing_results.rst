Sizing results of the fine stage
================================

The design studied is the fine stage, vga_fine, on sky130A and on ihp-sg13g2, as the sizing
command chooses it. The figures below are predictions from the device tables, not simulations.
They were written by ``vastra size vga-fine --kit KIT --spec specs/vga_fine.toml`` on commit
2382ac6, and the tables were made from build/KIT/vga_fine.prediction.json by
doc/studies/prediction_tables.py. The simulations that check them are the DC study of the fine
stage and the schematic figures of the fine stage.

Binding figures
---------------

Every row of the specification is met at every corner with the margins of specs/vga_fine.toml,
as far as the prediction goes. The binding figures differ by kit.

- On sky130A the layout pole at ss binds the unit current (3.13 GHz against 3.1 GHz), and the
  VCAS window is 1.55 to 1.60 V at ff and ss, so VCAS at 1.575 V has exactly the 25 mV of review
  finding C1 to each edge and no slack (review finding C4).
- On ihp-sg13g2 the stack binds. VCAS lies 33 mV inside the ss_rlow window, and the tail sits
  69 mV short of its VDSAT at ss_rlow against the 70 mV that specs/vga_fine.toml allows. The tail
  is 80.8 µm by 0.5 µm, because in weak inversion its VDSAT no longer falls with width and
  sizing stops at the density where gm/ID reaches nine tenths of its greatest value. Its
  17 fingers take the unit cell to 422 µm² in one row, so 43 units in that form would come to
  about 18,200 µm² of the 20,000 µm² area row.
- On both kits the capacitive step-error term is negative at code 5 once the compensation is in,
  and it offsets the resistive term of +0.08 to +0.18 dB.

Sizing predicts both step-error terms of every code at every corner from the units' admittances
on and off, and chooses against them (review finding R1). On sky130A it takes VDD less 400 mV as
the lower edge of each corner's VCAS window (review finding C4). With VDD at 1.60 V at ss and
1.95 V at ff, the common window is 1.55 to 1.60 V, so VCAS at 1.575 V has exactly 25 mV to each
edge and no slack.

Sizing from the drawn core block
--------------------------------

The predicted tables below are those of commit 2382ac6, whose wiring allowance on sky130A was the
plan's 25.27 fF a side. From commit f65f35a the allowance comes from the drawn core block instead
(the design review, rows W6 and W7): the output line's run of 30.64 µm and its 24 drain straps of
49.68 µm in all at the line's extracted 144 aF/µm, 0.101 fF of each unit's own output wiring,
and a planned 20 µm trunk to the load resistors at 183 aF/µm, 19.47 fF a side in all. Sizing
spends the smaller allowance on current, because the layout pole at ss still binds the unit
current. The ihp-sg13g2 sizes did not move.

The unit's own wiring depends a little on the sizes, because the compensation gates' poly up to
their heads grows as the device narrows. The block drawn at the first new sizes (0.93 µm, with
the 0.096 fF of the 1.01 µm block) gave 0.102 fF, sizing with that gave 0.935 µm, and the block
drawn at 0.935 µm gave 0.101 fF, with which sizing keeps 0.935 µm. The figures in
specs/vga_fine.toml are that fixed point.

.. list-table:: sky130A before and after, from build/sky130/vga_fine.prediction.json
   :header-rows: 1

   * - Quantity
     - Commit 2382ac6
     - Commit f65f35a
   * - Wiring allowance a side
     - 25.27 fF
     - 19.47 fF
   * - Unit current at tt
     - 59.0 µA
     - 54.5 µA
   * - Pair and cascodes
     - 1.01 / 0.15 µm
     - 0.935 / 0.15 µm
   * - Compensation device
     - 0.68 / 0.15 µm
     - 0.62 / 0.15 µm
   * - Tail
     - 11.94 / 0.5 µm in 3 fingers
     - 22.05 / 1 µm in 5 fingers
   * - Load resistor
     - 5.73 × 4.06 µm
     - 5.73 × 4.5 µm
   * - Layout pole at ss
     - 3.13 GHz
     - 3.13 GHz
   * - Schematic pole at ss
     - 3.75 GHz
     - 3.62 GHz
   * - Supply current at ff
     - 3.30 mA
     - 3.05 mA

The tail grew because the tail of the lower current at 0.5 µm (11.025 µm wide) gave a current
spread of 1.97% in its 200-sample Monte Carlo, inside the 2% target but not with the 5% to spare
that sizing asks, so sizing took the 1 µm length, whose 22.05 µm tail gives 0.95%.

Predicted tables
----------------

Everything after this paragraph, to the end of this document, is the output of
doc/studies/prediction_tables.py, in the order that it prints: the chosen point, then on each
kit the predicted figures, the predicted stack and the candidates compared.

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

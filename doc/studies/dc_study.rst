DC study of the fine stage
==========================

The design studied is the schematic of the fine stage, vga_fine, on sky130A and on ihp-sg13g2,
with its bias, at the operating point. The op bench ran on the schematic at every corner
(``signoff sim signoff/vga_fine_KIT.toml op --schematic``), and three scripts in doc/studies/
read or re-ran its decks: dc_study.py probes the stack's devices at each corner, vcas_spread.py
runs the tt deck over mismatch, and op_against_prediction.py sets the op bench's figures beside
sizing's prediction. They ran on commit 8786e9f with the schematics, sizes and bench of commit
ffdfafd, which first recorded this study.

Bias
----

The stage's schematic on each kit holds the bias described in the stage's own document (The
fine stage, vga_fine, section Bias): a PMOS mirror on IBIAS, the replica with a source follower
on the tail line, and a VCAS regulator. The two trials towards the bias of the fine stage led to
it. A third regulator had a PMOS input pair and an NMOS mirror load. On ihp-sg13g2 at ss_rlow its
operating point settled with VCAS at 0.71 V, because the input pair's drain sat 37 mV from its
source and the loop could not leave that state. A stronger load removed that state, but the
output could then not rise far enough to shut the pass device at ff, and VCAS ran 36 mV above
its target there. The regulator in the schematic has an NMOS input pair at about half of VCAS and
a PMOS mirror load, so its output reaches both ends of the pass device's range.

Stack at code 0
---------------

The tables below come from the op bench on the schematic (``signoff sim
signoff/vga_fine_KIT.toml op --schematic``) and from doc/studies/dc_study.py, which runs each
corner's deck again with the stack's devices probed, on commit 8786e9f with the schematics,
sizes and bench of commit ffdfafd. Headroom is VDS less the model's VDSAT. The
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

VCAS over mismatch
------------------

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

Op bench against the prediction
-------------------------------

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
ihp-sg13g2 at tt, 9.8 mV against 20 mV, for the reason given in section VCAS over mismatch.

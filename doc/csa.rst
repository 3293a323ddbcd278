Charge-sensitive amplifier
==========================

The CSA integrates the detector charge on a MIM feedback capacitor. The input device ``MIN`` is an
NMOS whose drain is cascoded by ``MCN``, and the output is loaded by the PMOS cascode ``MCP`` over
its source ``MSC``. This cascode branch carries about a tenth of the input current. The second
branch source ``MSB`` feeds the rest of the input current straight into the input device's drain
(node ``n1``), which raises the input device's gm without lowering the output resistance. ``RF``
(a high-resistance poly resistor) sets the DC level of ``in`` and ``out`` and discharges ``CF``
slowly. The reset switch ``MRS`` shorts ``CF``, and the half-width dummy ``MDU`` on the input side,
driven by ``rstb``, takes back the charge that the switch injects.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``in``
     - inout
     - detector node
   * - ``out``
     - output
     - CSA output, rises by about Q/Cf for a charge Q drawn from ``in``
   * - ``vbp``
     - input
     - gate of both PMOS sources
   * - ``vcp``, ``vcn``
     - input
     - gates of the PMOS and NMOS cascodes
   * - ``rst``, ``rstb``
     - input
     - reset switch and dummy gates
   * - ``avdd``, ``avss``
     - supply
     - analog supply and ground

The bias voltages come from the bias block. In ``channel`` the CSA output (``csa_out``) and the
bias nets ``vbp``, ``vcp`` and ``vcn`` are internal nets, labelled in the top cell.

Sizing
------

``kutsizer size`` takes every size from the gm/ID tables at the typical corner. The input device
is a whole number of fingers at the chosen gm/ID and length, for the chosen input current. Both
PMOS sources are whole numbers of unit fingers, and their counts are derived from the input
device's finger count, so a change of the input width carries through to its current. The unit
current is a fraction of ``ibias`` with a denominator of at most 4 (3/2 of 10 uA on SKY130, 3/4
on SG13G2), and the source gm/ID is moved slightly from its design value to give it. The cascodes
are sized for the cascode branch current, with the source-bulk voltage of their operating point.

The headroom is then judged at every corner with the typical currents held. The bias is taken to
hold ``n1`` and to hold ``n2`` at a fixed drop below ``avdd``, so the DC level of ``in`` and
``out`` is the input device's gate voltage at that corner, and the drain-source voltage of each of
the five devices follows from these node voltages. Each device's margin is that voltage above the
saturation estimate 2/(gm/ID) (at least 0.1 V), taken from the tables at the device's own bias.
The operating point of a held current is found by scanning gm/ID over the span that the table
reaches at the device's length and voltages, in steps of 0.25 that close in on the top of the span,
where the density falls fastest. The span follows the kit and the corner (about 37 at fast_cold on
SG13G2 at 0.25 um). A density past it counts as a lookup outside the tables. The gm/ID keys of the
design file stay within 4 to 26 as a sanity range for a bias choice. A margin at or below zero
stops the step with the device and the corner named, and so does a lookup outside the tables. The output swing
runs from the DC level up to ``n2`` less the saturation estimate of ``MCP``.

The least ``CF`` is set by the largest charge of the specification (120 fC) over the output swing
at the worst corner, with a margin of 0.8. ``RF`` gives a fall time constant of 20 ns with
``CF``, using each kit's resistance per length and, on SG13G2, the resistance of the two contact
heads. The reset switch is sized so that its on-resistance times ``CF`` is a tenth of the reset
pulse.

The design choices are in ``design/channel.toml``, and a kit can override them in a table of its
own. SG13G2 runs at 1.2 V, where the SKY130 choices leave only 23 mV of output swing at slow_hot.
Its input device is at least 0.25 um long, because the SG13G2 NMOS threshold falls with length, so
it sits at about 0.38 V instead of 0.5 V at 0.13 um. The sources and the PMOS cascode are biased at
a gm/ID of 9 and 16, nearer weak inversion than on SKY130.

The input current, the input gm/ID and length, the ``MCN`` length, ``CF`` (from 1 to 1.5 times its
least value) and the shaper's time constant are chosen by the noise search, which is described in
the noise sizing document. The reset width is not part of the search yet.

Sizes
-----

The values below are from ``build/KIT/sizing.md`` of ``make`` at commit a9d8707, where the noise
search set the input current, the input device, ``MCN``'s length, ``CF`` and ``RF``.

.. list-table::
   :header-rows: 1

   * - Device
     - Finger width (um)
     - SKY130 length (um)
     - SKY130 fingers
     - SG13G2 length (um)
     - SG13G2 fingers
   * - MIN
     - 4
     - 0.25
     - 61
     - 0.25
     - 67
   * - MCN
     - 4
     - 0.15
     - 3
     - 0.13
     - 3
   * - MCP
     - 4
     - 0.5
     - 11
     - 0.25
     - 10
   * - MSC
     - 4
     - 1
     - 4
     - 1
     - 7
   * - MSB
     - 4
     - 1
     - 39
     - 1
     - 60
   * - MRS
     - 4
     - 0.15
     - 6
     - 0.13
     - 4
   * - MDU
     - 2
     - 0.15
     - 6
     - 0.13
     - 4
   * - RF
     - 0.35 (SKY130), 0.5 (SG13G2)
     - 3.4
     - 2 segments
     - 9.65
     - 2 segments
   * - CF
     - square, side as length
     - 19.75
     - 1
     - 20.5
     - 1

``RF`` is ``res_xhigh_po_0p35`` on SKY130 and ``rhigh`` on SG13G2, and ``CF`` is ``cap_mim_m3_1``
and ``cap_cmim``.

.. list-table::
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - input current
     - 0.645 mA
     - 0.5025 mA
   * - cascode branch current
     - 60.0 uA
     - 52.5 uA
   * - gm of the input device
     - 11.61 mS at gm/ID 18
     - 10.05 mS at gm/ID 20
   * - input gate capacitance
     - 0.42 pF
     - 0.43 pF
   * - CF
     - 792 fF
     - 634 fF
   * - RF
     - 25.25 kOhm
     - 31.56 kOhm
   * - reset switch on-resistance
     - 125 Ohm
     - 120 Ohm
   * - DC level of ``in`` and ``out`` at tt
     - 0.723 V
     - 0.361 V
   * - output swing at slow_hot
     - 0.284 V
     - 0.236 V

The headroom at slow_hot, in V above the saturation estimate, from the same run:

.. list-table::
   :header-rows: 1

   * - Kit
     - vdd
     - out dc
     - MIN
     - MCN
     - MCP
     - MSC
     - MSB
   * - SKY130
     - 1.62
     - 0.707
     - 0.123
     - 0.324
     - 0.284
     - 0.045
     - 0.994
   * - SG13G2
     - 1.08
     - 0.376
     - 0.086
     - 0.049
     - 0.236
     - 0.066
     - 0.624

The least margin over all corners is that of ``MSC`` at slow_hot on SKY130 (45 mV) and of ``MCN``
at fast_cold on SG13G2 (40 mV). These margins take ``n1`` and ``n2`` as held. On the gate voltages
that the bias block makes they change, as the bias generator document shows.

The sizing report also gives, for every corner, the gate voltages ``vbp``, ``vcp`` and ``vcn``
that hold the typical currents. With those at slow_hot, an ngspice operating point of the
schematic netlist of the first-pass sizes (run by hand at commit 5dd40dc) put ``out`` at 0.750 V
against 0.754 V predicted on SKY130 and at 0.399 V against 0.399 V on SG13G2, and ``n2`` at
1.183 V against 1.187 V and at 0.756 V against 0.758 V. ``tests/test_sizing.py`` holds these node voltages, and
so the drain-source voltage behind every margin, within 35 mV of ngspice at slow_hot, and the DC
levels, the supply current, ``CF``, ``RF`` and the reset switch resistance at tt, on both kits.
The saturation estimate 2/(gm/ID) itself is not compared with the models.

The input device's gm is compared with ngspice on ``MIN`` alone, biased at the sized gate voltage
and ``n1`` at tt, from the drain current that a 1 V gate signal drives at 1 MHz. That deck, run by
hand on the first-pass sizes at commit 463055d, gave 8.15 mS against the sizing's 7.89 mS on
SKY130 and 9.01 mS against 8.94 mS on SG13G2. The SKY130 gap of 3.3 % comes from the current,
because at that gate voltage the 23 input fingers carry 0.509 mA, while the sources give 0.493 mA
in whole units. The test allows 5 %.

Layout
------

The input device and its cascode sit in a p+ ring tied to ``avss`` inside an n-well ring tied to
``avdd``. The reset switch and its dummy have a p+ ring of their own, and the three PMOS devices
share one n-well with an n+ ring. A p+ tap beside ``RF`` ties the substrate under the feedback
parts to ``avss``. Each device brings its terminals to landings on route2 (met2 on SKY130,
Metal3 on SG13G2) on its top edge, and a channel above the row carries one route3 track per
net, packed by left edge. Each port's track runs on to an exit at the right edge of the cell,
where the port is labelled on route2. The primitives, the exits and the layer roles are described
in the layout primitives document.

The ``signoff run`` at commit a9d8707 passed DRC, LVS and extraction for every cell on both kits.
Areas and extracted wiring capacitance from its ``report.json``:

.. list-table::
   :header-rows: 1

   * - Cell
     - SKY130 area (um²)
     - SKY130 wiring (fF)
     - SG13G2 area (um²)
     - SG13G2 wiring (fF)
   * - ``csa``
     - 5244
     - 388
     - 6620
     - 408
   * - ``shaper``
     - 22784
     - 1127
     - 24135
     - 897
   * - ``bias``
     - 5312
     - 400
     - 8393
     - 475
   * - ``channel``
     - 47559
     - 2255
     - 62146
     - 2253

The exits cost a track row for every port, and lengthen the ``in`` and ``out`` tracks, which run
side by side to the right edge. In the extracted ``csa`` of the same run the capacitance between
``in`` and ``out`` is 47.4 fF on SKY130 and 20.7 fF on SG13G2, against a ``CF`` of 792 fF and
634 fF.

The SG13G2 cell is the larger, with 60 second-branch source fingers at 1 um against 39 and a ``CF``
side of 20.5 um against 19.75 um, although its input current is the smaller (0.5025 mA against
0.645 mA).

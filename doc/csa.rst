Charge-sensitive amplifier
==========================

The CSA integrates the detector charge on a MIM feedback capacitor. The input device ``MIN`` is an
NMOS whose drain is cascoded by ``MCN``, and the output is loaded by the PMOS cascode ``MCP`` over
its source ``MSC``. This cascode branch carries about a tenth of the input current. The second
branch source ``MSB`` feeds the rest of the input current straight into the input device's drain
(node ``n1``), which raises the input device's gm without lowering the output resistance. ``RF``
(``res_xhigh_po_0p35``) sets the DC level of ``in`` and ``out`` and discharges ``CF`` slowly.
The reset switch ``MRS`` shorts ``CF``, and the half-width dummy ``MDU`` on the input side, driven
by ``rstb``, takes back the charge that the switch injects.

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

The bias voltages come from the bias block, which is not built yet. Until then they are ports of
``channel``.

Sizing
------

``kutsizer size`` takes every size from the gm/ID tables at the typical corner. The input device
is a whole number of fingers at the chosen gm/ID and length, for an input current of about
0.5 mA. Both PMOS sources are whole numbers of unit fingers at a low gm/ID, and their counts are
derived from the input device's finger count, so a change of the input width carries through to
its current. The cascodes are sized for the cascode branch current, with the source-bulk voltage
of their operating point. The headroom of every device is then checked at each corner with the
typical currents held.

``CF`` is set by the largest charge of the specification (120 fC) over the output swing at the
worst corner, with a margin. ``RF`` gives a fall time constant of 20 ns with ``CF``. The reset
switch is sized so that its on-resistance times ``CF`` is a tenth of the reset pulse.

The noise sizing, the open-loop gain against the charge loss and the joint search over current,
``CF``, shaping time and reset width are not built yet, so the input current stays at the plan's
starting value.

First pass on SKY130
--------------------

The values below were made by ``bash .ci/run`` on two cores, on a clean clone of commit d155aef.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Finger width (um)
     - Length (um)
     - Fingers
   * - MIN
     - nfet_01v8
     - 4
     - 0.15
     - 23
   * - MCN
     - nfet_01v8
     - 4
     - 0.15
     - 2
   * - MCP
     - pfet_01v8
     - 4
     - 0.5
     - 8
   * - MSC
     - pfet_01v8
     - 4
     - 1
     - 3
   * - MSB
     - pfet_01v8
     - 4
     - 1
     - 31
   * - MRS
     - nfet_01v8
     - 4
     - 0.15
     - 5
   * - MDU
     - nfet_01v8
     - 2
     - 0.15
     - 5
   * - RF
     - res_xhigh_po_0p35
     - 0.35
     - 5.5
     - 2 segments
   * - CF
     - cap_mim_m3_1
     - 15.55
     - 15.55
     - 1

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - input current
     - 0.493 mA
   * - cascode branch current
     - 43.5 uA
   * - gm of the input device
     - 7.89 mS at gm/ID 16
   * - CF
     - 493 fF
   * - RF
     - 40.6 kOhm
   * - reset switch on-resistance
     - 178 Ohm
   * - DC level of ``in`` and ``out``
     - 0.754 V
   * - output swing at slow_hot
     - 0.305 V

``tests/test_sizing.py`` compares the DC levels, the supply current, ``CF``, ``RF`` and the reset
switch resistance with separate ngspice runs.

Layout
------

The input device and its cascode sit in a p+ ring tied to ``avss`` inside an n-well ring tied to
``avdd``. The reset switch and its dummy have a p+ ring of their own, and the three PMOS devices
share one n-well with an n+ ring. A p+ tap beside ``RF`` ties the substrate under the feedback
parts to ``avss``. Each device brings its terminals to landings on route2 (met2 on SKY130,
Metal3 on SG13G2) on its top edge, and a channel above the row carries one route3 track per
net, packed by left edge. The ports are labelled on their tracks. The primitives and the layer
roles are described in ``layout.rst``.

The figures below were made by ``signoff run`` on commit 76373be of the layout branch on one
machine, after ``kutsizer tables``, ``size``, ``views`` and ``layout`` for SKY130, and after
``kutsizer views`` and ``layout`` with ``tests/cases/csa_sizes_sg13g2.json`` as the sizes for
SG13G2. DRC, LVS and extraction passed for ``csa`` and ``channel`` on both kits.

.. list-table::
   :header-rows: 1

   * - Kit
     - Area (um²)
     - Wiring capacitance (fF)
   * - SKY130
     - 2676
     - 233
   * - SG13G2
     - 1597
     - 152

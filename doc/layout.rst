Layout primitives
=================

``kutsizer layout --kit KIT`` draws every cell with klayout.db from the project's own device
primitives in ``kutsizer/layout/primitives.py``. The primitives name no GDS layer and no
dimension. Each shape is drawn on a role, which the kit description maps to a layer, and each
dimension is a rule of the kit description or is derived from its rules. The same primitives,
placement and channel router serve SKY130 and SG13G2.

Layer roles
-----------

The ``[layers]`` table of ``kutsizer/kits/KIT.toml`` gives the GDS layer and datatype of each
role. The routing stack starts at the local interconnect, so the SG13G2 stack sits one metal
higher than the SKY130 one.

.. list-table::
   :header-rows: 1

   * - Role
     - SKY130
     - SG13G2
   * - ``active``, ``tap``
     - diff, tap
     - Activ (both)
   * - ``poly``, ``contact``
     - poly, licon
     - GatPoly, Cont
   * - ``n_implant``, ``p_implant``
     - nsdm, psdm
     - none, pSD
   * - ``poly_contact_mark``
     - npc
     - none
   * - ``well``, ``isolation``
     - nwell, dnwell
     - NWell, nBuLay
   * - ``local``, ``cut1``
     - li, mcon
     - Metal1, Via1
   * - ``route1`` to ``route4``
     - met1 to met4
     - Metal2 to Metal5
   * - ``route5``
     - none
     - TopMetal1
   * - ``mim``, ``mim_cut``
     - capm, via3
     - MIM, Vmim
   * - ``res_mark``
     - poly resistor mark (66/13)
     - PolyRes
   * - ``res_implant``, ``res_n_implant``
     - rpm, none
     - none, nSD
   * - ``salicide_block``, ``extraction_block``
     - none
     - SalBlock, EXTBlock

Each routing metal also has ``_label`` and ``_pin`` roles. The roles ``n_implant``,
``p_implant``, ``poly_contact_mark``, ``res_implant``, ``res_n_implant``, ``salicide_block`` and
``extraction_block`` may be absent from a kit, and their shapes are then left out. Any other
missing role is an error.

``[stack]`` lists the routing metals from the bottom and the cut above each, and names the metals
of the MIM capacitor: its plate lies on ``mim_bottom`` (met3, Metal5) and is reached from
``mim_top`` (met4, TopMetal1). ``[resistor]`` names the roles of the resistor body and the cover
layers, each with the rule of its enclosure.

Rules
-----

Rules have neutral names such as ``contact_gate_space`` or ``cut2_top_enclosure``. A cut's
enclosure is the larger of the kit's one-sided and two-sided values, so a square pad always
passes. The SG13G2 values come from ``sg13g2_tech_default.json`` and carry the kit's rule name
as a comment. The pin pad, the pin pitch, the finger pitch, the ring and group margins and the
channel distances are derived from these rules in ``Canvas`` and in ``place.Spacing``.

Primitives
----------

.. list-table::
   :header-rows: 1

   * - Primitive
     - Drawing
   * - ``mos``
     - Multi-finger transistor. The gates are strapped on poly above the active and the sources
       on a local strap below it. The drains rise on route1 to a strap over the gate strap. The
       source, drain and gate pins sit on route2 along the top, a pin pitch apart.
   * - ``tap``, ``ring``
     - Contacted tap strip and closed tap ring with local and route1 over the tap. A p tap carries
       the p implant, and an n tap carries the n implant and its own well.
   * - ``isolated_well``
     - A p-well cut off from the substrate. A p+ ring ties the well, the isolation layer lies
       under it, and a well ring with its own n+ ring overlaps the isolation edge.
   * - ``poly_resistor``
     - Series segments joined by route1 jumpers, with both ends at the top.
   * - ``mim_cap``
     - MIM plate with its cut array, and a stack from route2 to each plate.
   * - ``Canvas.via_stack``
     - Square pads and cuts from one metal of the stack to another.

A transistor kind with a threshold implant in the kit (SKY130 ``pmos_lvt`` under lvtn) gets that
implant over its whole active, grown by the implant's gate enclosure. Two resistors side by side in
a row are placed the kit's ``res_cover_space`` apart, so that their implant and salicide-block
covers keep their spacing.

The resistor mark of each segment is exactly ``l / segments`` long, which is the length that
Magic extracts. On SG13G2 the body is drawn on PolyRes alone and GatPoly forms only the heads,
as in the kit's rhigh. The contact sits 0.2 um from the mark, which equals SalBlock there
(Rhi.d), and is a contact bar that Metal1 encloses on every side (CntB.h1). Magic leaves nSD
and EXTBlock out of the GDS that it writes for rhigh, so the primitive draws both.

The isolated p-well is nBuLay closed by an NWell ring on SG13G2 and deep n-well closed by an
n-well ring on SKY130. A substrate marker alone adds no junction and is not used.

Block cells and the channel
---------------------------

A block cell is one row of device groups, each group in its rings, with the block's own tracks
on route3 above the row and a route2 stub up from every device pin (``build_row`` and
``route_block`` in ``kutsizer/layout/place.py``). Tracks are packed by left edge. Every port's
track runs on to an exit at the right edge of the block. The exits are one column per port, in
port order and a pin pitch apart, and the first lies a pin pitch right of the rightmost device
pin. At each exit a cut drops from the track to a route2 pad, which carries the port's label and
pin shape. An exit is part of its track's span in the packing, so no net that shares a track row
can meet an extension. Every port therefore takes a track row of its own.

The top cell ``channel`` holds one instance of every block cell of the registry, in registry
order. The blocks sit side by side in one row with their bottoms aligned. The gap between two
blocks is the largest of the group spacing and the space rules of the metals. The channel's own
tracks run on route3 above the tallest block, and a route2 stub rises from every exit to its
net's track. The stub passes over the block on route2, so nothing of the block may come within a
route2 space of the column above an exit.

The channel finds the exits of each block from the route2 labels of the block cell, not from the
code that drew it. It fails when a port has no exit or two, when an exit lies on no route2
metal, when two exits are less than a pin pitch apart, when route2 metal of the block blocks the
column above an exit, and when a net inside the channel reaches fewer than two exits.

Channel nets
------------

``CHANNEL_NETS`` in ``kutsizer/blocks/channel.py`` maps block ports to channel nets where the two
names differ. Every other port joins the channel net of its own name, which covers the supplies
and the bias nets.

.. list-table::
   :header-rows: 1

   * - Block port
     - Channel net
   * - ``csa.out``
     - ``csa_out``
   * - ``shaper.in``
     - ``csa_out``
   * - ``shaper.out``
     - ``shaper_out``

A net that one block drives (a port of direction output) and another block reads is internal,
unless ``CHANNEL_PORTS`` lists it as a port of the channel in the architecture (``hit`` is
one). Every other net is a port of the channel, so that an input that no block drives yet and an
output that no block reads yet stay reachable. A net that two blocks drive is an error. The ports
keep the order in which the blocks first name them.

In the channel of ``csa``, ``shaper`` and ``bias``, ``csa_out`` and the bias outputs ``vbp``,
``vcp``, ``vcn`` and ``vbt`` are internal nets. ``shaper_out`` stays an output port until the
discriminator reads it, and ``vbn`` is an output port that nothing reads yet.

.. list-table:: Ports of ``channel``
   :header-rows: 1

   * - Port
     - Direction
     - Block ports
   * - ``in``
     - inout
     - ``csa.in``
   * - ``rst``, ``rstb``
     - input
     - ``csa.rst``, ``csa.rstb``
   * - ``vref``
     - input
     - ``shaper.vref``
   * - ``ibias``
     - input
     - ``bias.ibias``
   * - ``shaper_out``
     - output
     - ``shaper.out``
   * - ``vbn``
     - output
     - ``bias.vbn``
   * - ``avdd``, ``avss``
     - inout
     - the supplies of every block

Ports are labelled on their channel tracks with a route3 pin shape. Internal nets are labelled
on their tracks with text alone, so that the extracted netlist keeps their names and a bench can
probe them under a layout fault too.

Checks
------

``tests/test_layout.py`` runs the primitive tests on both kits. ``tests/test_channel.py`` tests the
exits, the channel ports and a channel of the csa and two small cells on both kits, whose tracks,
stubs, cuts and labels it checks with region operations. The isolated well is not part of any
block cell yet.

``signoff run --only drc,lvs,pex`` with a configuration in ``build/`` passed DRC, LVS and
extraction for that three-block channel (the csa, and two cells of two transistors each) on both
kits at commit 17a56c3. Its area was 5095 um² on SKY130 and 8235 um² on SG13G2. The channel of
``csa``, ``shaper`` and ``bias`` passed DRC, LVS (46 devices on SKY130 and 55 on SG13G2, 9 ports)
and extraction in ``signoff run`` at commit a9d8707, at 47559 um² on SKY130 and 62146 um² on
SG13G2 (the CSA document gives every cell's area and wiring).

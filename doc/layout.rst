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

Checks
------

``tests/test_layout.py`` runs the primitive tests on both kits. The isolated well is not part of
a signed-off cell yet.

gm/ID tables
============

``kutsizer tables --kit KIT`` sweeps the kit's core NMOS and PMOS in ngspice and stores the
results as compressed NumPy archives, ``build/KIT/tables/KIND_CORNER.npz``, one for each device
kind and corner of the specification. Each corner is swept by one ngspice start that covers both
kinds and every length, so the model files are loaded once per corner. The corners run in
parallel, one single-threaded ngspice process each, in ``build/KIT/tables/run/CORNER``.

Sweep
-----

The device is one finger of the kit's finger width (4 um on SKY130). The grid is VSB by VDS by
VGS for every length of the kit.

.. list-table::
   :header-rows: 1

   * - Axis
     - SKY130 values
   * - ``l``
     - 0.15, 0.18, 0.25, 0.5 and 1 um
   * - ``vsb``
     - 0, 0.4 and 0.8 V
   * - ``vds``
     - 0.1, 0.2 and 0.4 V, and 0.5 and 1 times the corner's supply
   * - ``vgs``
     - 0 V to the corner's supply in 20 mV steps

Every point gets an operating point, three AC solutions at 1 MHz with the gate, the drain and the
source excited in turn, and a noise analysis at 1 kHz and 100 MHz. The small-signal values are
taken at the device terminals, so they include the overlap capacitances and the model's series
resistances. PMOS values are stored as magnitudes (VSG, VSD, VBS with the bulk above the source,
and \|ID\|).

Contents
--------

Arrays are shaped (length, VSB, VDS, VGS).

.. list-table::
   :header-rows: 1

   * - Key
     - Unit
     - Meaning
   * - ``id_w``
     - A/um
     - drain current per width
   * - ``gm_id``, ``gds_id``, ``gmb_id``
     - 1/V
     - gm, gds and gmb over the drain current
   * - ``cgg_w``, ``cgs_w``, ``cgd_w``
     - F/um
     - gate capacitances per width
   * - ``ft``
     - Hz
     - gm / (2 pi cgg)
   * - ``sth_w``
     - A²/Hz/um
     - white drain current noise per width, at 1 kHz without the flicker part
   * - ``sfl_w``
     - A²/um
     - flicker coefficient per width
   * - ``ef``
     - 1
     - fitted flicker exponent
   * - ``vth``, ``gamma``
     - V, 1
     - model threshold, and sth / (4 k T gm)

The flicker drain current density of a device of total width W (um) is
S(f) = ``sfl_w`` W / f (1 MHz / f)^(``ef`` - 1). The exponent is fitted from the two noise
frequencies because the SKY130 bins use values from 0.84 to 1.2.

Lookup
------

``load_table(kit, kind, corner)`` returns a table with ``lookup(gm_id, l, vds, vsb=0)`` and
``at_vgs(vgs, l, vds, vsb=0)``. Both interpolate linearly in length, VSB and VDS, and along VGS in
gm/ID on the branch above the gm/ID peak. ``id_w``, ``ft``, ``sth_w`` and ``sfl_w`` are
interpolated on a log scale. A request outside any swept range raises an error, and nothing is
extrapolated. Note that the SKY130 pfet has a second gm/ID maximum in moderate inversion, so its
usable gm/ID range ends near 15 at the shortest length (15.0 to 15.2 at tt over the VDS axis, in the
tables built by the kutsizer steps at commit a530b38).

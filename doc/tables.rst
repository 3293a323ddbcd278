gm/ID tables
============

The sizing takes every transistor's small-signal figures from gm/ID tables, one for each device
kind and corner of the specification. The kinds are the kit's core NMOS and PMOS, and on SKY130
also the low-threshold PMOS (kind ``pmos_lvt``) at its own lengths of 0.35, 0.5 and 1 um. Each
table is a compressed NumPy archive, ``build/KIT/tables/KIND_CORNER.npz``, which
``kutsizer tables --kit KIT`` sweeps in ngspice. Each kind at each corner is one single-threaded
ngspice run in ``build/KIT/tables/run/CORNER/KIND``, and the runs share the cores that the process may use (nine
runs on SKY130, six on SG13G2). The step prints a line when each run starts, with its grid, and
when it ends, with its time and count. Two lines of the two-core CI run of commit 7cbc10e:

.. code-block:: text

   tables: sky130 nmos slow_hot: 5 lengths x 7 vsb x 20 vds x 82 vgs
   tables: sky130 nmos slow_hot done in 107 s (4 of 9)

Sweep
-----

The device is one finger of the kit's finger width (4 um on both kits), with a two-finger twin for
the gate capacitances (see Contents). The grid is VSB by VDS by VGS for every length of the kit. The
axes are the ``table_*`` keys of the kit's ``[spice]`` table.

.. list-table::
   :header-rows: 1

   * - Axis
     - SKY130 values
     - SG13G2 values
   * - ``l``
     - 0.15, 0.18, 0.25, 0.5 and 1 um
     - 0.13, 0.18, 0.25, 0.5 and 1 um
   * - ``vsb``
     - 0, 0.1, 0.2, 0.3, 0.4, 0.6 and 0.8 V
     - 0, 0.2, 0.4, 0.6 and 0.8 V
   * - ``vds``
     - 0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.2,
       1.4 and 1.6 V, and the corner's supply
     - 0.05, 0.06, 0.07, 0.08, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8 and
       1 V, and the corner's supply
   * - ``vgs``
     - 0 V to the corner's supply in 20 mV steps
     - the same

The SG13G2 corners are tt (1.2 V, 27 C, ``mos_tt``), slow_hot (1.08 V, 85 C, ``mos_ss``) and
fast_cold (1.32 V, -40 C, ``mos_ff``), from ``signoff/channel_sg13g2.limits.toml``.

The VDS points of both kits are dense near 0 V, where the weak-inversion knee (a few kT/q) and
the strong-inversion knee bend the drain current most. SKY130 had five points (0.1, 0.2, 0.4, 0.9
and 1.8 V at tt) up to issue 7, whose review found lookups up to 11 % low in gm between 0.4 and
0.9 V.

``tests/test_table_points.py`` holds the lookups against ngspice at random points off the grid, at
tt, slow_hot and fast_cold. For each kit, device kind and corner it draws points at a fixed seed,
with L among the lengths of the sized design, VGS from 0.35 to 1.5 V and VDS from 0.15 to 1.6 V
(both at most the supply), VSB from 0 to 0.4 V and a finger count among 1, 3, 4, 16, 24 and 66. It
compares ``at_vgs`` with a direct ngspice run of a single device of that finger count
(``tables.simulate_points``: DC drain current, gm and cgg from the terminal currents at 1 MHz under
an AC gate source, and cdd under an AC drain source). Of 40 drawn points the first 20 that conduct
1 nA/um or more are judged, because below that junction leakage sets the drain current and no
device of the design is biased there. A second draw of 20 points takes gm/ID from 5 to 20 at a
drawn L, VDS, VSB and finger count, and compares ``lookup`` at the VGS that it returns. The limits
are 2 % in ID and gm and 5 % in cgg (``tables.capacitance`` for the drawn finger count) and, for
one-finger points only, in cdd, because wider devices share their drains. Both draws of a kit, kind
and corner run in one ngspice start. A point past a limit must be listed in ``signoff/pending`` as
``kutsizer:miss:table_KIT_KIND_CORNER_DRAW_NN``, and a listed point that passes fails the test. No
point misses. The SKY130 ``pmos_lvt`` kind is not drawn. The worst errors, from pytest of the whole suite at commit
1607ace on the tables built at that commit:

.. list-table::
   :header-rows: 1

   * - Kit
     - Kind
     - Corner
     - VGS draw: ID, gm, cgg
     - gm/ID draw: ID, gm, cgg
   * - SKY130
     - nmos
     - tt
     - -0.60 %, -0.54 %, +0.23 %
     - -0.26 %, -0.44 %, +0.29 %
   * - SKY130
     - nmos
     - slow_hot
     - -0.31 %, -0.75 %, +0.34 %
     - -0.78 %, -1.07 %, +0.42 %
   * - SKY130
     - nmos
     - fast_cold
     - -0.35 %, -0.65 %, -0.32 %
     - -0.59 %, -0.59 %, -0.21 %
   * - SKY130
     - pmos
     - tt
     - +0.35 %, +0.36 %, +0.17 %
     - -0.38 %, -0.75 %, +0.18 %
   * - SKY130
     - pmos
     - slow_hot
     - -0.52 %, -1.43 %, +0.48 %
     - -0.21 %, -0.40 %, +0.24 %
   * - SKY130
     - pmos
     - fast_cold
     - -0.96 %, -0.67 %, -0.23 %
     - +0.48 %, +0.25 %, -0.11 %
   * - SG13G2
     - nmos
     - tt
     - -0.61 %, -0.59 %, +0.41 %
     - -0.46 %, -0.51 %, +0.15 %
   * - SG13G2
     - nmos
     - slow_hot
     - +0.24 %, -0.36 %, +0.25 %
     - +0.39 %, +0.24 %, +0.24 %
   * - SG13G2
     - nmos
     - fast_cold
     - -0.50 %, -0.81 %, +0.46 %
     - -0.66 %, -0.46 %, -0.16 %
   * - SG13G2
     - pmos
     - tt
     - -0.66 %, -0.88 %, +0.56 %
     - +0.37 %, -0.27 %, -0.08 %
   * - SG13G2
     - pmos
     - slow_hot
     - -0.63 %, -0.88 %, +0.55 %
     - +0.53 %, -0.53 %, +0.15 %
   * - SG13G2
     - pmos
     - fast_cold
     - -0.42 %, -0.80 %, +0.23 %
     - -0.51 %, -0.39 %, +0.23 %

Without the finger shift the same draws read up to -6.2 % in ID on the SKY130 nmos at slow_hot and
+7.0 % at fast_cold (a script outside the repository that set the shift to zero, on the tables of
the same commit).

The SKY130 body effect bends ln ID too much near threshold for VSB steps of 0.4 V. A script run
outside the repository on the SKY130 tt tables of commit bea0008 simulated 25 curves of each kind
from VSB 0 to 0.8 V in 25 mV steps (L 0.15 to 1 um, VGS 0.35 to 1.2 V, VDS 0.15 to 1.2 V) and
interpolated ln ID linearly between grid points, keeping the points with a gm/ID of 3 to 28 and VSB
up to 0.4 V. The worst errors of the nmos were 7.1 % in ID with 0.4 V steps, 1.9 % with 0.2 V
steps and 0.49 % with 0.1 V steps. The pmos points that missed with 0.1 V steps all lay at
densities near 0.2 pA/um, where junction leakage sets the current. SKY130 therefore takes 0.1 V
steps up to 0.4 V. This costs about twice the sweep time of the former three points.

On this 8-core machine the SG13G2 sweep of one corner took 54 s with one ngspice thread, and the
three corners side by side 61 s (commit 17d4730).

Every point gets an operating point, three AC solutions at 1 MHz with the gate, the drain and the
source excited in turn, and a noise analysis at 1 kHz and 100 MHz. The small-signal values are
taken at the device terminals, so they include the overlap capacitances and the model's series
resistances. PMOS values are stored as magnitudes (VSG, VSD, VBS with the bulk above the source,
and \|ID\|).

Contents
--------

Arrays are shaped (length, VSB, VDS, VGS), the shift arrays (length, fingers).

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
   * - ``cdd_w``
     - F/um
     - the drain's own capacitance per width, with the drain junction of the one-finger unit device
   * - ``cgg_e``, ``cgs_e``, ``cgd_e``
     - F
     - the part of each gate capacitance that comes once a device, from the two-finger twin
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
   * - ``vth``
     - V
     - model threshold
   * - ``fingers``
     - 1
     - finger counts of the shift
   * - ``vth_shift``, ``shift_spread``
     - V
     - gate voltage over the unit's at the same density, and its range, by length and finger count

The flicker drain current density of a device of total width W (um) is
S(f) = ``sfl_w`` W / f (1 MHz / f)^(``ef`` - 1). The exponent is fitted from the two noise
frequencies because it differs from 1 on SKY130. The fit gives 0.84 for the nfet and 1.00 for the
pfet at every point and corner, in the tables built by the CI run of commit b758509. The SG13G2 PSP
cards have exponent 1. A white or flicker part that is not positive at any point stops the step,
because it can only come from damaged output.

The white noise is every noise part of the device but the flicker ones. For the SG13G2 PSP devices
that is mostly the channel part ``idid``, the part ``igig`` of the noise node of the induced gate
noise that also reaches the drain, and the gate resistance ``rgate``; PSP's two flicker parts
(channel and edge transistor) are both named ``flicker``.
The SG13G2 pmos card scales its thermal noise by ``fnto = 1.85`` (the nmos card by 1), so its
``gamma`` (below) is near 1.5 where the nmos one is near 0.8 (tt, VDS 0.4 V, VGS 0.6 V, every
length, in
the tables built by ``kutsizer tables --kit sg13g2`` at commit 17d4730).

The drain capacitance ``cdd_w`` is the imaginary part of the drain current under the drain's own AC
source. The unit device has one finger with a drain of its own, where a device of n fingers shares
its drains in pairs. The sizing therefore takes the junction part (``cdd_w`` less ``cgd_w``) times
ceil(n/2)/n of the width (``sizing.junction``). The SG13G2 cards compute the diffusion areas from
the width and finger count. The SKY130 cards get none from the instance, yet ``cdd_w`` still lies
0.16 to 0.17 fF/um above ``cgd_w`` there (both kinds at tt, VGS 0.7 V, VDS 0.6 V, L 0.5 um, in the
tables built at commit 80c77aa). That part is channel charge, which grows with the whole width, so
the CSA noise model counts it by width on SKY130 (``drain_area = false`` in the kit file,
``sizing.drain_capacitance``), while the shaper network counts it by drains on both kits. On
SG13G2 it is 0.30 to 0.33 fF/um at VGS 0.6 V and L 0.25 um.

Below saturation the long devices of both kits give a ``cdd_w`` under ``cgd_w``. In the tt tables
built by ``make`` at commit bce2fb9 this happens at L 0.5 and 1 um on SG13G2 (by up to 20 % of
``cgd_w``) and at L 1 um on SKY130 (by up to 4.5 %), almost all at a VDS under VGS less the
threshold. There the models' charge partition, not a junction, sets the difference, so
``sizing.junction`` refuses a point whose ``cdd_w`` lies more than 1 % of ``cgd_w`` under it and
counts no junction for a smaller shortfall. A sizing of the design file's values on those tables,
with every call of ``sizing.junction`` logged by a script outside the repository, met no such point.
The least junction of its 156 calls was 48 % of ``cgd_w`` on both kits.

The gate capacitances of a multi-finger SG13G2 device do not scale with its fingers. The gate-drain
capacitance of the shaper's pmos ``M2`` (L 0.25 um) reads 1.94 fF for one 4 um finger, 3.47 fF for
two and 29.6 fF for 19 (hand runs of ngspice decks outside the repository, at the bias of the
proof's channel at commit beafc64), which is 1.54 fF a finger and 0.40 fF a device. The sweep
therefore places a two-finger twin beside every device, and stores twice the unit device's gate
capacitance less the twin's as the part that comes once a device (``cgg_e``, ``cgs_e``, ``cgd_e``,
in F). A device of n fingers and total width W then has ``cgg_w`` W - (n - 1) ``cgg_e``
(``tables.capacitance``), and the same for ``cgs`` and ``cgd``. The twin's drain stays out of the
noise sum. The SKY130 parts are zero to 0.1 fF at the points that the test below checks. The drain
junction does not follow this rule, because two fingers share one drain, so ``sizing.junction``
takes it from the unit device by drains; for ``M2`` it gives 11.6 fF against 12.2 fF read directly.

``test_wide_device_capacitances_match_ngspice`` in ``tests/test_table_points.py`` holds cgg and
cgd of a wide device of each kit and kind against a direct ngspice run of that device
(``tables.simulate_points`` with its finger count), within 5 %. In the CI run of commit
ed042c0 every one agreed to 0.1 fF. Without the device part the 67-finger SG13G2 nmos would read
537.3 fF of gate capacitance against 431.9 fF, and 166.4 fF of gate-drain capacitance against
113.7 fF.

Wide devices at the corners
---------------------------

The SKY130 corner cards shift the threshold of ``nfet_01v8``, ``pfet_01v8`` and
``pfet_01v8_lvt`` by an amount that falls with the device's total width and length (the
``delvto`` term of each subcircuit, zero at tt). A wide device therefore sits a few millivolts off
the one-finger unit that the table sweeps, which is worth several per cent of current in weak
inversion. The sweep measures this shift. Next to each kind's grid it runs every length at 1, 2,
4, 8, 16, 32, 64 and 128 fingers on one gate, at VSB 0 and half the supply on the drain, and sweeps
VGS over the supply in 5 mV steps. At every point where the unit conducts 1 nA/um or more with a
gm/ID of 5 or more, it reads the gate voltage that the unit needs for the wide device's density.
The median over those points is stored as ``vth_shift`` (rounded to 1 uV), and the range as
``shift_spread``.

``lookup`` and ``at_vgs`` take the device's finger count (``fingers``, 1 by default). Between the
swept counts the shift is linear in 1/fingers, and past 128 fingers it follows the last step.
``lookup`` adds the shift to the VGS it returns, and ``at_vgs`` reads the unit at VGS less the
shift. ID/W, gm/ID and the capacitances per width at a given gm/ID do not change. Every sizing call
passes the finger count of the device it sizes.

Shift over the one-finger unit, in the tables built by ``kutsizer tables`` at commit 1607ace (mV):

.. list-table::
   :header-rows: 1

   * - Kind
     - L (um)
     - slow_hot, 4 fingers
     - slow_hot, 66 fingers
     - fast_cold, 4 fingers
     - fast_cold, 66 fingers
   * - nmos
     - 0.15
     - -2.54
     - -3.30
     - +2.39
     - +3.11
   * - nmos
     - 0.25
     - -1.66
     - -2.17
     - +1.60
     - +2.10
   * - pmos
     - 0.5
     - -0.64
     - -0.84
     - +0.64
     - +0.83
   * - pmos_lvt
     - 0.5
     - -2.03
     - -2.66
     - +1.96
     - +2.58

The spread is at most 0.24 mV for nmos and pmos. For ``pmos_lvt`` it reaches 0.90 mV at L 0.35 um,
because the shift of its larger corner offset falls from weak to strong inversion. The SG13G2
tables read no shift at any count.

Kit descriptions
----------------

Everything kit-specific of the sweep is in the kit's ``[spice]`` table, and a device's own table
may override a key:

.. list-table::
   :header-rows: 1

   * - Key
     - SKY130
     - SG13G2
   * - ``model_path``, the device inside the subcircuit, for ``@...[vth]``
     - ``m.{device}.m{model}`` (BSIM4)
     - ``n.{device}.n{model}`` (PSP through OSDI)
   * - ``instance_sizes``, with ``{l}`` and the total width ``{w}`` in um
     - ``l={l} w={w} nf={fingers}`` (the library scales by 1u)
     - ``w={w}u l={l}u ng={fingers}``
   * - ``noise_total``, ``noise_part``
     - ``onoise.{path}``, ``onoise.{path}.{part}``
     - ``onoise_{path}``, ``onoise_{path}_{part}``
   * - ``noise_flicker``
     - ``1overf``
     - ``flicker``
   * - ``osdi``
     - none
     - ``psp103``, ``psp103_nqs`` and ``r3_cmc``

The ``osdi`` files are paths under PDK_ROOT. Each run folder's ``.spiceinit`` loads them with
``osdi '/absolute/path'`` lines, resolved when the run starts, after the kit's ``init`` lines; a
missing file stops the step before ngspice starts. The PDK's own ``.spiceinit`` names them through
``$PDK_ROOT/$PDK``, which kutsizer neither reads nor needs. ``psp103_nqs`` is there only because
the MOS library also defines the ``_rf`` cards, which ngspice would report as an unknown model type.

Lookup
------

``load_table(kit, kind, corner)`` returns a table with ``lookup(gm_id, l, vds, vsb=0, fingers=1)``
and ``at_vgs(vgs, l, vds, vsb=0, fingers=1)``. It refuses the kit's own tables when their VSB, VDS,
VGS or finger axes differ from what the kit file gives now, or when they hold a length that the kit
no longer gives, and asks for ``kutsizer tables`` to be run again. Tables read from a folder given
by the caller are not held to the kit file. Both interpolate linearly in length, VSB and VDS, and ``lookup``
moves along VGS in gm/ID on the branch above the gm/ID peak. ``id_w``, ``ft``, ``sth_w`` and
``sfl_w`` are interpolated on a log scale. Between two VGS points ``at_vgs`` takes ln ID as the
cubic
whose slopes at both points are the stored gm/ID, and gm/ID as its slope, because linear gm/ID
reads off in gm where gm/ID changes fast below threshold. A one-off comparison, run by hand on the
tables of issue 7, found the SKY130 pfet (L 1 um, VGS 0.371 V, VDS 0.575 V) 3.3 % high in gm with
linear gm/ID and 0.1 % high with the cubic. Each lookup also returns ``gamma``,
sth / (4 k T gm), which is not a number where gm is not positive. A request outside any swept
range raises an error of its own kind (``OutsideTable``, which the noise search counts), and
nothing is extrapolated. Note that the SKY130 pfet has a second gm/ID
maximum in moderate inversion, so its
usable gm/ID range ends near 15 at the shortest length (15.0 to 15.2 at tt over the VDS axis, in the
tables built by the kutsizer steps at commit a530b38).

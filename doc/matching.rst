Device matching
===============

The offsets of the baseline holder and the discriminator, and the current errors of mirrors, are
sized from Pelgrom coefficients that each kit description holds for every transistor kind. For a
pair of devices of total width W and length L (um) the coefficients give

.. math::

   \sigma_{VT} = \frac{A_{VT}}{\sqrt{WL}}, \qquad \sigma_\beta = \frac{A_\beta}{\sqrt{WL}}

for the difference of the thresholds and the relative difference of the current factors, with the
correlation rho of the two. ``matching.offset_sigma(kit, kind, w_total, l, gm_id)`` returns the
input-referred offset sigma of the pair in V, and ``matching.mirror_sigma`` the sigma of the
relative current difference of two mirror devices:

.. math::

   \sigma_{os}^2 = \sigma_{VT}^2 + (\sigma_\beta / g)^2 - 2\rho\,\sigma_{VT}\sigma_\beta / g, \qquad
   \sigma_{I}^2 = (g\,\sigma_{VT})^2 + \sigma_\beta^2 - 2\rho\,g\,\sigma_{VT}\sigma_\beta

where g is the gm/ID of the devices. Both helpers refuse a width or length that is not a positive
number and a gm/ID outside (0, 40] 1/V.

Kit keys
--------

The keys sit in each ``[devices.KIND]`` table of ``kutsizer/kits/KIT.toml``. ``Kit.matching(kind)``
reads them, and a missing key, or one that is not a number inside its range, stops the sizing with
the kit, device and key named.

.. list-table::
   :header-rows: 1

   * - Key
     - Unit
     - Range
   * - ``avt_mv_um``
     - mV um
     - 0.5 to 50
   * - ``abeta_pct_um``
     - % um
     - 0 to 10
   * - ``vt_beta_correlation``
     - 1
     - -1 to 1

The committed values come from ``kutsizer matching --kit KIT`` at commit a700c0e, run on one core
(``taskset -c 7``). The errors are the statistical standard errors of the fit.

.. list-table::
   :header-rows: 1

   * - Kit
     - Kind
     - A_VT (mV um)
     - A_beta (% um)
     - rho
   * - SKY130
     - ``nmos``
     - 5.07 +- 0.15
     - 0.103 +- 0.003
     - -0.98
   * - SKY130
     - ``pmos``
     - 8.57 +- 0.25
     - 0.175 +- 0.005
     - -0.97
   * - SKY130
     - ``pmos_lvt``
     - 14.76 +- 0.43
     - 1.68 +- 0.05
     - 1.00
   * - SG13G2
     - ``nmos``
     - 5.35 +- 0.16
     - 1.02 +- 0.03
     - 0.08
   * - SG13G2
     - ``pmos``
     - 3.04 +- 0.09
     - 0.95 +- 0.03
     - -0.03

Measurement
-----------

``kutsizer matching --kit KIT`` simulates pairs of identical devices at tt with the kit's own local
mismatch models. The ``mismatch_sections`` key of the kit's ``[spice]`` table names the library
sections that switch them on, the same sections that ``signoff`` loads for the samples of a
specification row:

* SKY130 loads ``tt_mm`` of ``sky130.lib.spice``, which sets ``MC_MM_SWITCH=1``. Each instance of
  a transistor subcircuit then draws its own vth0 shift with a sigma of the model's ``sw_mm_vth0``
  constant over sqrt(l w mult). The nfet also scales the draw with l and w, by 4 to 18 % at the
  fitted sizes. No other parameter is drawn.
* SG13G2 loads ``mos_tt_mismatch`` of ``cornerMOSlv.lib``. Each instance draws delvto and factuo
  with sigmas that shrink as the root of the area (3.9 mV um and 0.5 % um for the NMOS, 2.2 mV um
  and 0.33 % um for the PMOS, per device), and w and l with fixed sigmas of 4 nm and 2 nm.

ngspice draws every instance independently, so one deck holds all the samples of a size: 200 pairs
on one gate and one drain at VDS = VDD/2 and VSB = 0, with the gate swept from 0 V to VDD in 2 mV
steps. Every size has a seed of its own (``.option seed``), fixed by the kit, kind and size. The
runs are single-threaded and sequential, in ``build/KIT/matching/KIND_FINGERSxL/``, and the step
writes ``matching.json`` and ``matching.md`` beside them.

From the mean curve of all devices the step finds the gate voltages where gm/ID is 15 and 5 1/V.
For every pair it reads the gate voltage difference at the current of gm/ID 15, and the log ratio
of the drain currents at the gate voltage of gm/ID 5. With ID = beta f(VGS - VT) these are
dVT - dbeta/15 and dbeta - 5 dVT, which together give dVT and dbeta of every sample. A_VT and A_beta
are the sample sigmas times sqrt(WL), averaged in square over three sizes of the kit's finger width
(4 x 0.5, 4 x 1 and 16 x 1 um, as 1, 1 and 4 fingers). The standard error is the coefficient over
sqrt(2 K (N - 1)) for K sizes of N pairs, which is 2.9 % here.

The step then checks every kind at 12 x 0.5 um (3 fingers), which the fit did not use, at two
densities that it did not use either: the gate voltage difference at gm/ID 20 and the current
ratio at gm/ID 8, each against the sigma that the helpers' formulas give from the coefficients. It fails where a
measured sigma is more than 15 % off. The sample sigma of 200 pairs errs by 5 % and the
coefficients by 2.9 %, so the limit lies 2.6 standard errors out.

.. list-table::
   :header-rows: 1

   * - Kit
     - Kind
     - Offset at gm/ID 20, measured / predicted (mV)
     - Mirror at gm/ID 8, measured / predicted (%)
   * - SKY130
     - ``nmos``
     - 2.185 / 2.088
     - 1.761 / 1.696
   * - SKY130
     - ``pmos``
     - 3.140 / 3.533
     - 2.531 / 2.868
   * - SKY130
     - ``pmos_lvt``
     - 5.970 / 5.683
     - 4.290 / 4.136
   * - SG13G2
     - ``nmos``
     - 2.325 / 2.177
     - 1.897 / 1.763
   * - SG13G2
     - ``pmos``
     - 1.258 / 1.263
     - 1.077 / 1.077

The SKY130 step takes 98 s and the SG13G2 step 27 s on one core, so it is not part of ``make``.
``tests/test_matching.py`` runs four pairs on SG13G2 to exercise the path, and compares every
committed A_VT with sqrt(2) times the vth0 mismatch constant of the kit's model cards, within 10 %.

Limits of the model
-------------------

SKY130 draws only vth0, so the beta part of its coefficients is a side effect of the threshold
shift on the mobility of the BSIM4 card, and rho is close to -1 or +1. For ``pmos_lvt`` this side
effect is large (A_beta / A_VT = 1.1 1/V), and leaving rho out would overstate a mirror error at
gm/ID 5 by 33 %.

The SKY130 nfet draw grows at short lengths: its factor is 1.18 at 4 x 0.5 um but 1.59 at
4 x 0.15 um. Two more runs of 200 pairs at gm/ID 15 (``matching.measure`` with the step's seeds, at
commit a700c0e, outside the step) gave an offset sigma of 9.00 mV at 4 x 0.15 um against 6.63 mV
from the coefficients, and 5.68 mV at 4 x 0.25 um against 5.14 mV. The coefficients hold for an
nmos of L = 0.5 um and more.

The SG13G2 w and l draws do not shrink with area. The 2 nm length draw gives a beta difference of
0.28 % at L = 1 um whatever the width, so devices larger than the fitted 16 um2 match worse in beta
than ``abeta_pct_um`` gives. The offset at gm/ID 15 and above is hardly affected, since the beta
part is divided by gm/ID.

The coefficients hold at tt only. Every figure is a model figure of the kits' libraries, not a
silicon measurement.

Design review
=============

The channel's design carries a fix for every finding of two reviews of its plan. Each finding
below gives its failing case, its severity, the fix that the design now follows and the test or run
that covers it. Most tests come with blocks and benches that are not built yet. Each such finding
names the part it waits for, and that part stands in ``signoff/pending``.

The first review was made before design work began, and the second was filed later as a list of
cases. The figures in the failing cases are the reviewers'. They were not simulated here.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 24 40

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - Logic that switches on a hit is supplied from ``avdd``. About 0.45 pC per hit rings
       ``avss_chip`` by 2.3 mV through the 2 nH wire, and 1 mV of ``avss`` injects 5 fC, so the
       CSA output moves by 8 mV and the channel retriggers.
     - high
     - ``avss`` carries only constant currents. Every gate that switches on a hit or a tick is
       on ``dvdd`` and ``dvss``. The decoupling is sized through the package model.
     - ``residue_mv`` of the pair bench at every corner, and the pair and rate rows. Not built
       yet: the pair and rate benches, the reset loop and the counter are pending
       (``sky130:cell:reset_loop``, ``sky130:cell:counter``, ``channel_sky130:spec:*``).
       The CSA, shaper and bias cells built so far have only ``avdd`` and ``avss`` devices, all at
       constant current apart from the reset switch.
   * - R2
     - The toggling counter couples into the input through the bond wires. With joined grounds
       40 % of the counter's return current flows in ``lavss``.
     - high
     - ``avss`` and ``dvss`` are separate nets. The NMOS devices of the ``dvdd`` domain sit in an
       isolated p-well (deep n-well on SKY130, nBuLay on SG13G2). The sizing bounds the ``avss``
       bounce to a quarter of the threshold.
     - ``margin_mv`` and ``false_counts`` of the aggressor bench, and a package-only ``.ac``
       against the tool's decoupling estimate. Not built yet (``sky130:layout:supply_split``,
       ``channel_sky130:spec:false_counts_aggressor``).
   * - R3
     - Without a shaper the CSA's closed-loop pole sets the noise bandwidth, gm cancels, and
       halving the input width lowers the SNR by only 8 %, so the half-width fault escapes.
     - high
     - A shaper with a passive time constant follows the CSA. The noise model includes the CSA
       pole. The source unit counts follow the input device's fingers, so the half-width patch
       halves the current too.
     - Built: the unit counts of both sources follow the input fingers, the shaper block and the
       noise sizing with the CSA pole in its model.
       ``test_halving_the_input_current_lowers_the_snr`` in ``tests/test_noise.py`` holds that
       halving the input current lowers the predicted SNR by more than 3 % at every corner, and
       that the half-width copy lies under the full design.
       The sizing report prints the half-width SNR per corner (15.72 against 18.66 at slow_hot on
       SKY130, 19.48 against 22.63 on SG13G2, in ``make`` at commit a9d8707), which stays above
       the row's 10. The ``half_width`` kind of ``kutsizer proof`` holds the predicted SNR of the
       half-width copy within 10 % of ngspice on the patched schematic netlist (16.66 against
       15.41 on SKY130, 21.21 against 20.35 on SG13G2 at tt, ``kutsizer proof`` at commit
       a9d8707), and
       ``test_channel_figures_against_hand_calculation`` in ``tests/test_proof.py`` holds the
       proof's own noise, peak and bandwidth readings against a hand calculation. The
       ``half_input_width`` fault runs in both sign-off configurations and is not caught, because
       the extracted copy stays above 10 at every corner (``channel_sky130:faults:half_input_width``
       and ``channel_sg13g2:faults:half_input_width`` in ``signoff/pending`` give the figures).
   * - R4
     - Sizing for SNR alone picks about 0.17 mA. 70 % of a 6 fC charge is still on the detector
       when the reset starts, and the residue re-crosses the threshold, so each hit counts twice.
     - high
     - The sizing is a joint search over input current, Cf, Rf, shaping time and reset width, and
       the residue of a 6 fC hit must peak below half the threshold at the slow corner.
     - A sizing unit case in which noise alone would pick less current than the residue needs,
       and ``residue_mv`` at slow_hot. Partly built: the noise search chooses the input current,
       ``CF`` (``RF`` follows) and the shaping time, with a peaking time within 7 ns as the stand-in
       for the residue, and picks 0.645 mA (SKY130) and 0.5025 mA (SG13G2) in ``make`` at commit
       a9d8707. The reset width, the residue and the unit case are not built yet
       (``sky130:step:discriminator_sizing``, ``channel_sky130:spec:two_pulse_6fc``).
   * - R5
     - An offset rule of a third of the rms noise needs pair devices of 227 um² and 0.75 pF on the
       CSA output, which stretches the rise time to 10 ns, and a larger load lowers the target
       again.
     - high
     - The shaper's gain sits ahead of the pair, which is sized for a threshold window: at least
       5 rms units above the baseline and 3 below the 4 fC peak in the worst mismatch sample.
       Loads count in the stage before, and the sizing repeats until they settle.
     - The ``threshold_floor`` and ``threshold_headroom`` rows with 8 mismatch samples on the
       window bench. The shaper (gain 4.5) is built. The pair and the window bench are not built
       yet (``sky130:cell:discriminator``, ``channel_sky130:spec:threshold_*``).
   * - R6
     - Long transient benches with 8 mismatch samples on both rows cost at least 70 core-minutes
       on SKY130 and 120 on SG13G2, beyond the CI budget.
     - high
     - Mismatch runs on the short window bench. The rate bench runs 50 hits, the aggressor bench
       300 ns from a preset counter, the pair bench bisects, and the noise step is 0.25 to 0.5 ns.
     - ``bash .ci/run`` timed on two cores and a table of CPU time per bench. Only the noise bench
       exists. Its spec check took 93 s (SKY130) and 65 s (SG13G2) at three corners in
       ``signoff run`` at commit a9d8707, unpinned beside other runs. ``.ci/run`` on a clean clone
       of commit a9d8707, pinned to two cores with nothing else running, took 31 min 58 s. The other
       benches and the table per bench do not exist yet.
   * - R7
     - A source edge that falls on the ``trnoise`` grid stops ngspice with a time step too small,
       and signoff voids a run on any ngspice error.
     - high
     - The bench writer places every source edge off the noise grid.
     - A unit test of the bench writer that fails on an edge on the grid, and ``signoff sim`` of
       the rate and aggressor benches at every corner. Partly built: the noise bench starts its
       hit at 5.0137 ns, which ``test_hit_is_drawn_from_the_input_off_the_grid`` in
       ``tests/test_benches.py`` holds. It runs no ``trnoise``. The rate and aggressor benches are
       not built yet (``sky130:step:views`` covers the testbenches).

Second review
-------------

The second review gave five cases found by reading the plan. None of them has been simulated yet,
because each one needs a block or bench that is not built. Each rule is written into
``design/channel.toml`` under ``[review]`` and each case stands in ``signoff/pending`` as a
``kutsizer:miss`` row until the part that carries it is built and the case is run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Rule
     - State
   * - 1
     - The AC-coupled shaper's baseline sinks by about 21 % of the peak at 70 MHz, but the rate
       bench ends after 714 ns, when only 7 % of the shift has appeared.
     - The rate bench starts from the settled 70 MHz baseline, or the shaper is coupled by DC.
       Step 5 of the sizing subtracts the shift from the headroom.
     - partly built: the shaper is AC-coupled and a baseline holder takes the mean out of its
       output, so the level under the pulses sinks with the rate. The sizing report prints the rate
       times Q R_F A of a 70 MHz train of 4 fC hits per corner (``train_shift`` in the shaper's
       corners, held against the hand formula by ``test_train_shift_by_hand`` in
       ``tests/test_shaper.py``), an upper bound on that sinking and not the height that a hit loses
       in a train. The rate bench that starts from the settled baseline and measures that height is
       not built yet (``kutsizer:miss:review_baseline_shift``)
   * - 2
     - A channel that counts each ion twice passes every binding row, because surplus edges go to
       ``extra_counts``, which no row limits.
     - A pulse counts as efficient only with exactly one ``hit`` edge before the next pulse, and a
       pair is resolved only with one edge per ion and none after.
     - not built yet: rate and pair benches (``kutsizer:miss:review_double_count``)
   * - 3
     - No bench reads the counter, so a counter that miscounts, or a ``clr`` of the wrong sense,
       is signed off.
     - The rate bench clears through ``clr``, and the rate and aggressor benches compare q0 to q7
       with the start value plus the clock edges.
     - not built yet: counter, rate and aggressor benches (``kutsizer:miss:review_counter_read``)
   * - 4
     - The digisub marker separates the grounds in extraction but adds no junction, so ``dvss``
       bounce reaches ``avss`` through the silicon.
     - On SG13G2 the ``dvdd`` domain's p-wells sit on nBuLay closed by an n-well ring. The digisub
       marker is no alternative.
     - partly built: the ``isolated_well`` primitive draws nBuLay closed by an NWell ring, and
       ``tests/test_layout.py`` checks its layers; the ``dvdd`` domain and the layout check that
       every NMOS of it lies inside the ring are not built yet (``kutsizer:miss:review_digisub``)
   * - 5
     - Each supply may vary by 10 % on its own, but every bench feeds the channel from one
       ``{vdd}``, so an output inverter on a high ``dvdd`` that never trips is not seen.
     - The benches take ``avdd`` and ``dvdd`` apart, and the crossings include both opposite
       extremes, run with the pair and rate benches.
     - not built yet: discriminator and benches (``kutsizer:miss:review_split_supplies``)

Third review
------------

The third review worked its cases by hand from figures measured on the CSA, shaper and bias at
commit bce2fb9, before the discriminator and the reset loop. Its findings T1 to T4 and the two
measured faults are below, with the part of the design that answers each and its test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - T1
     - The DC-coupled shaper multiplies the CSA's DC mismatch and its own offset by its gain of
       4.5: 30 mismatch samples spread ``shaper_out`` by 18.4 mV (SKY130) and 14.6 mV (SG13G2)
       rms, against a window of 10 to 18 mV.
     - high
     - The shaper is AC-coupled, and a baseline holder returns its output to ``vref``, so every
       offset ahead of it passes with a gain of at most 1. The holder's own offset is sized from
       the kit's matching data, and its pair's drains are held alike.
     - Shaper part built: ``test_sized_shaper_against_ngspice`` in ``tests/test_shaper.py`` holds
       the baseline within 1 mV of ``vref`` and within 0.5 mV of the prediction at tt, the noise
       bench prints ``baseline_mv`` at every corner in ``signoff run``, and the spread over 30
       mismatch samples is recorded in the shaping amplifier document. The spread misses 1 mV on
       both kits (``kutsizer:miss:shaper_offset``). The window rows wait for the discriminator
       (``channel_KIT:spec:threshold_floor``).
   * - T2
     - A reset residue at a quarter of the threshold that decays with R_F C_F still holds
       1.85 rms noise units when the next hit peaks 14.3 ns later.
     - medium
     - The residue must also be below half an rms noise unit one 70 MHz period after the reset,
       and the window bench's hit follows a reset by one period.
     - not built yet: reset loop, pair and window benches (``sky130:cell:reset_loop``,
       ``channel_sky130:spec:two_pulse_6fc``)
   * - T3
     - A fixed 3.5 ns recovery fires on an ordinary 6 fC hit at slow_hot with the threshold at the
       floor of the window.
     - medium
     - The recovery delay follows the longest predicted ``hit`` width of a 6 fC pulse with margin,
       or is timed from the end of the first reset.
     - not built yet: reset loop and pair bench (``sky130:cell:reset_loop``)
   * - T4
     - With 50 hits, 98 % allows one miss, so a fixed seed can record a poor channel as met.
     - medium
     - The sizing predicts the miss probability at the worst corner and the three-sigma offset and
       holds it to 1.5 %. The rate bench runs 200 hits.
     - not built yet: discriminator sizing and rate bench (``sky130:step:discriminator_sizing``,
       ``channel_sky130:spec:efficiency_4fc_70mhz``)
   * - noise lead
     - The input device carried 32 % (SKY130) and 15 % (SG13G2) of the output noise, the shaper
       about 55 %.
     - measured
     - The input device leads the noise and the shaper carries at most a quarter at every corner.
       The noise search drops every choice that breaks this (limit ``budget``).
     - Built: the search's budget limit (``test_budget_*`` in ``tests/test_search.py``), the shares
       per corner in the sizing report, and the ``noise_share`` kind of ``kutsizer proof``, which
       holds the input device's predicted share within 5 points of ngspice at tt.
   * - half width
     - Halving the input fingers doubles only the CSA transistors' noise power, so the copy keeps
       about SNR / sqrt(1 + s) of the design's SNR, above the row's 10.
     - measured
     - Every attempt to catch the fault without weakening the design is recorded, and the fault
       stays listed with its best figure.
     - The half-width figures per corner beside SNR / sqrt(1 + s) in the noise sizing document;
       ``channel_KIT:faults:half_input_width`` in ``signoff/pending``.

Documents
---------

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - Id
     - Finding
     - Fix
   * - D1
     - Reference sections kept the DC-coupled design's sizes and figures, and called the train
       shift a hit's lost height.
     - Figures retaken from runs at commit a9d8707, each naming its run; the train shift stated
       as an upper bound.

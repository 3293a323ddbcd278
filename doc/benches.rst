Testbenches
===========

``kutsizer views --kit KIT`` writes the testbenches of the channel into ``build/KIT/benches/``,
with the sizes and references that the size step chose. Each bench is a plain ngspice deck that
instantiates ``channel`` by name as ``xdut`` and prints its figures as ``name = number``. The
models, the temperature, the supply ``{vdd}`` and the channel netlist (the schematic, or the
extracted netlist in sign-off) are supplied by ``signoff``, which runs every bench at the three
corners of the specification.

Every chip pin reaches the board through the locked package model. The five pins that the model
carries (``in``, ``avss``, ``avdd``, ``dvdd``, ``dvss``) go through its ``package`` subcircuit, with
the coupled bond wires, and every other pin through one ``bondwire``. The board side is ideal.

.. list-table:: Board-side sources
   :header-rows: 1

   * - Pin
     - Source
   * - ``in``
     - the detector, 5 pF to the board ground, with 1 nA of leakage and the hit current drawn
       out of the node
   * - ``avdd``, ``dvdd``
     - ``{vdd}``
   * - ``avss``, ``dvss``
     - 0 V
   * - ``ibias``
     - 10 uA into the chip (``[bias] ibias_ua``)
   * - ``vref``
     - the shaper baseline that the size step chose
   * - ``rst``, ``rstb``
     - 0 V and ``{vdd}``, the reset switch held open until the reset loop exists

A hit is a triangle of current with a 0.2 ns rise and a 1.3 ns fall that carries the hit charge.
It starts at 5.0137 ns, off any round time step.

Noise bench
-----------

The noise bench (``noise.sp``) runs ``.op``, a ``.noise`` analysis of ``v(xdut.shaper_out)`` from
1 kHz to 10 GHz at 40 points a decade, and a transient of 60 ns with one 4 fC hit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``snr_4fc``
     - the hit's peak above the starting level, over the rms noise
   * - ``enc_fc``
     - the noise as input charge, 4 fC times the rms noise over the peak
   * - ``noise_mv``
     - rms noise at the shaper output, integrated over the ``.noise`` band
   * - ``amplitude_mv``
     - the hit's peak above the starting level

The SKY130 poly resistor model computes its resistance from the node voltages, so ngspice's
``.noise`` gives it no thermal noise (a one-resistor run gave 2.5 uV rms into 1 pF, where kT/C is
64 uV). The bench therefore places a current noise of 4kT/R across every poly resistor of the
channel: a plain resistor of the sized tt value sits across a 0 V source, and a current-controlled
current source copies that source's current between the resistor's nodes. It carries no DC or
signal current. The SG13G2 ``rhigh`` model (``r3_cmc``) gives the full kT/C in the same run, so no
source is added on that kit. The kit key ``[devices.res] model_noise`` records this, and
``tests/test_benches.py`` holds it against that one-resistor run on both kits. The added noise uses
the tt resistance at every corner, which leaves the resistor noise up to about 10 % off at the
corners where the resistance moves by 20 %.

``tests/test_benches.py`` runs the bench on a stand-in channel of ideal parts: 1 Mohm (a noiseless
behavioural resistor plus the added noise source) at the input and a gain of -1000 behind a 1 ns
pole. The hand calculation gives 28.50 mV rms (kT/C of the 5 pF detector, less the 2 % below
1 kHz) and a peak of 800 mV (Q/C times 1000). The bench printed 28.52 mV, 798.6 mV and an SNR of
28.00 against 28.07 (pytest at commit daf5ae1). Without the added source the same stand-in reads
under 3 mV, the package wires alone.

lambent-idac datasheet
======================

lambent-idac is a 6-bit current-steering DAC on IHP SG13G2, built from sg13_hv devices alone. It sources 0 to
200 uA or 0 to 800 uA into a grounded-return load, from a 2.7 V to 3.6 V supply over -40 C to 125 C, and keeps more
than 100 MHz of output-current bandwidth at every code. It was made to drive the stepped excitation of an inductive
position sensor's coil, where the response must stay wide and flat whatever the code, so that each step of the
excitation settles the same way.

The output is a PMOS low-voltage cascode mirror whose two gates are joined through a triode PMOS (MT). MT adds a
zero that cancels the mirror's second pole, and a replica loop holds its resistance R at a fixed ratio r = R gm1 to
the diode's 1/gm1, over process, supply, temperature and range. The IP has no logic, since its receivers and switch
drivers are transistors in the analog path and nothing in it is clocked.

Block diagram
-------------

.. code-block:: text

               vbn, vcn                     node A (test port isum)
     iref --> ibias ---------> array ------------------+---> mirror_core ---> iout ---> load
                |   vcp        ^  (b0..b3, t1..t3,      |      ^   ^             |
                |              |   pedestal, ref diode) |      |   |             |
                |              |                        |      |   | vc          |
                |           drivers <-- d0..d5          |      |   |             |
                |                                       |    range |             |
                +--> vcgen (loop amp; replica devices sit in mirror_core) -------+
                +--> sink (N x pedestal, range switched) <-------- iout

The reference current sets a unit current Iu = 200 uA / 63 = 3.175 uA in an NMOS array of four binary cells (1, 2,
4 and 8 units) and three thermometer cells of 16 units for the two upper bits (t1 = d4 or d5, t2 = d5, t3 = d4 and
d5, decoded in the drivers), so that only 15 units turn off and 16 turn on at the major carry. An
always-on pedestal of 63 units keeps the mirror's diode current between 200 uA and 400 uA, so gm1 moves by only
about ±19 % over the codes, and a cascoded sink of 1 or 4 times the pedestal removes it again at the output. The
range pin switches the output mirror between 1:1 and 1:4 by the gates of its output cascodes, never by a switch in
node A, and rescales the replica current that sets r.

Pins
----

====== ========= ===================================================================================
Pin    Direction Description
====== ========= ===================================================================================
vdd    supply    2.7 V to 3.6 V
vss    supply    0 V
iref   in        reference current into the pin, 50.79 uA nominal (16 x 200 uA / 63), pin near 1.2 V
d0..d5 in        code, d5 is the MSB, CMOS levels of the vdd domain
range  in        0 selects 200 uA full scale, 1 selects 800 uA
iout   out       output current, compliance 0.6 V to vdd - 1.0 V
isum   test      node A of the output mirror; leave it open in use
====== ========= ===================================================================================

Biasing and driving
-------------------

Feed iref from a current source of 50.79 uA. The pin sits at 1.12 V to 1.26 V over the five corners (the operating
point of the model bench in the CI run below), so the source needs its headroom above that. The output scales with
this current, so its accuracy and temperature drift pass straight to the full scale. The benches feed it through 50 Mohm and
2 pF, with a clamp that stops the source at its supply as a real source does.

The code and range pins take full-swing CMOS levels of the vdd domain, and a low code pin sources at most 8.3 nA
(d5 at ff_hot, from an operating point at codes 0 and 63 at each corner on commit c9f70ae, before the drivers
were sized for their drawn routes, and not run again since). Their receivers clamp
the input, so no gate oxide sees more than 3.3 V at a 3.6 V supply. The benches drive them through 50 ohm with
0.5 ns edges. The receivers switch about 0.7 V below vdd rather than at mid-supply, and the drivers balance a rising
code pin against a falling one for those 0.5 ns edges. Slower edges delay the rising pins. With 1 ns edges the
glitch at 47/48 grows to 10.9 LSB ns and the skewed step at 31/32 to 36.7 LSB ns at ff_cold, above their rows (the
glitch bench with 1 ns edges on commit 2ffed6e, signoff/pending input_edges), so drive the code pins with edges of
about 0.5 ns. A full-scale step settles within 1 LSB in about 7 ns at the slowest corner (settling rows below). A
change of range moves the bias rails, and the output takes about 0.35 us to 0.5 us to come within 1 LSB of the new range at
code 63: 375 ns into the 800 uA range and 438 ns into the 200 uA range at tt (range_recovery, whose table rows name
the range before the change). Change the range between bursts, not within one.

Every row holds into 500 ohm in parallel with 1 pF, returned to 1.2 V. The output stays accurate from 0.6 V up to
vdd - 1.0 V (compliance row). Full scale is the code-63 current less the code-0 current, and it is untrimmed.
isum is brought out only so that a testbench can inject a small-signal current into node A. Any load on it adds to
C_A and moves the compensation.

Electrical characteristics
--------------------------

The table gives every row of the specification and the project's own rows, with the limit and the least, typical
(tt) and greatest figure over the five corners: tt (3.3 V, 27 C), ss_hot (2.7 V, 125 C), ss_cold (2.7 V, -40 C),
ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 125 C). Passives sit at their worst case on the slow corners and best case
on the fast ones. Where a row runs at several codes or over 30 mismatch samples, typical is the tt figure nearest the
limit. supply_current has no range in the table, since its row is judged in the 800 uA range alone.

Every figure of the transistors comes from the whole DAC with the extracted netlists of all six leaves and
estimated wire loads on the routes between blocks only. The model rows compare the Verilog-A model with that
netlist.

Every figure of the table, the plots and the model section comes from one run: `signoff run signoff/idac.toml` as
.ci/run ran it on a fresh clone of commit f36f30a with an empty HOME on 8 cores. Its spec check met every row, its
three planted faults were caught, and it ended in SIGNOFF PASS. The tables are typed out from that run's values.csv
by tools/datasheet_table.py.

.. include:: datasheet_table.rst

Rows marked stretch in signoff/idac.toml (zero_code, inl_stretch, full_scale_sigma, range_recovery, ratio_r,
step_dip, step_overshoot, startup_peak, startup_dip, replica_offset) are reported and gate nothing.
full_scale_cold_nominal is the full-scale error at the nominal 3.3 V and -40 C, at tt and ss_cold, the point where
the operating point once failed.

zero_code is the nominal circuit without mismatch, unlike full_scale beside it. The pedestal leaves node A through the
output mirror and returns through the sink, which matches it only through separate bias copies, so mismatch moves the
zero-code current further than these rows show; it is not characterised under mismatch.

The output overshoots hard while the supply ramps up. At code 32 it rises up to 3.3 mA above its settled current
and falls up to 1.7 mA below it (startup_peak and startup_dip, ff_cold and ff_hot in the 800 uA range) before it
settles within 2.7 us of the end of the startup bench's 1 us supply ramp, along which the reference current and
the code pins rise with the supply, so a load that must not see this is best switched in after start-up.

glitch_carry and glitch_minor are the area between the output current and its final value over the 40 ns after
the first pin edge of a code step at 31/32 and at 15/16 and 47/48, worst of both directions. glitch_carry also steps
31/32 with d5 0.5 ns early and 0.5 ns late against the other bits. Their limits are 0.7 and 1.1 of the binary
array's worst figures before the thermometer segment went in (50.80 LSB ns and 20.96 LSB ns, both at ss_cold), and
glitch_carry_half and glitch_minor_half hold the steps with aligned edges to half of those. With aligned edges the
worst figures are 8.78 LSB ns at 31/32 and 8.53 LSB ns at 15/16 or 47/48, both at ss_hot in the 800 uA range. While d5
disagrees with the other bits the output sits at code 0 or code 63, so a skew adds about 32 LSB times its length,
and the skew case reaches 25.91 LSB ns (ff_cold). Drive d4 and d5 with matched edges.

Main curves
-----------

tools/plots.py (`make plots`) draws the figures from the same run's folders, and doc/plots/captions.rst names the runs
behind each of them. All are at tt, with all six leaves extracted.

.. figure:: plots/ac_response.png

   Output current over a small-signal current into node A at codes 1, 32 and 63. The bandwidth grows with the code,
   since gm1 does, and the lowest is at code 1.

.. figure:: plots/ac_mt_short.png

   The same response at code 32 beside a copy of the DAC whose MT is a 1 ohm short (`make mt-short`, which edits
   only a copy under build/). The compensation takes the bandwidth from 183 MHz to 304 MHz in the 200 uA range and
   from 190 MHz to 317 MHz in the 800 uA range (tt, code 32, all six leaves extracted).

.. figure:: plots/function.png

   The stepped sine of the function bench, 16 codes of 100 ns, against each code's nominal level.

.. figure:: plots/linearity.png

   DNL and INL of the 30 mismatch samples in each range. The largest steps sit at the major carries of codes 16, 32
   and 48.

.. figure:: plots/compliance.png

   Change of the output current as the output runs over the compliance window (shaded) at codes 0, 32 and 63.

.. figure:: plots/ratio.png

   r = R gm1 at codes 1, 26 and 63 at the five corners. r spans 1.63 to 3.69 and rises with the code, because the
   gate voltage of MT is fixed while node A moves with the code.

The Verilog-A model
-------------------

model/idac6_model.va (typed out by tools/gen_model.py, compiled by `make model` with OpenVAF) has the ports of
idac6 and stands in for the transistors in long records. Each range holds its code-to-current table, 64 entries
from a staircase of the transistors through every code, and the response of the compensated mirror built from its
own nodes: node A with C_A, M1's gate with C1, the triode device as R between them, M1's drain and the diode-side
cascode's source with C_x, and the output with C_out and the delay of the output units' path. For the mirror alone
this gives

.. math::

   \frac{i_{out}}{i_A} = N \frac{1 + s R C_1}{s^2 R C_1 C_A / g_{m1} + s (C_1 + C_A) / g_{m1} + 1},
   \qquad \omega_0^2 = \frac{g_{m1}}{R C_1 C_A}, \qquad \frac{\omega_0}{Q} = \frac{C_1 + C_A}{R C_1 C_A},

with a zero at 1 / (R C1). The parameters follow the code. The model bench (`signoff sim signoff/idac.toml model
--corner CORNER`) takes them from the whole DAC at the corner being judged, at codes 1, 32 and 63 in each range:
the operating points of M1, its drain and the cascode from one operating run, and every capacitance and the six
transcapacitances between node A, M1's gate and M1's drain from their admittances at 10 MHz with the neighbouring
nodes held (each checked flat within 2 % at 30 MHz). R, the capacitances and the output delay follow the code on a
parabola through the three points. M1, its drain and the cascode follow cubic Hermite laws in their node voltages
through the three operating points, so that a code step moves no output current by itself and the DC output stays
the table's entry at every code. The bench writes the parameters to model_params.json in its run folder, runs the
model's and the transistors' AC at codes 1, 16, 32, 48 and 63, and prints each pair of bandwidths and their
difference. Nothing is taken from the response that it compares.

The model against the transistors, bandwidth error in percent, from the same run as the table above:

.. include:: datasheet_model.rst

The planted fault mt_four_times_long_model (MT drawn four times too long, so R and r grow four times) was caught
by the model_peaking row in that run. The model stays 5 % to 7 % slow in the 200 uA range, for a
cause not found.

Long records
------------

Records too long for CI use the model. doc/spectrum.rst gives the harmonics of the stepped-sine output over 64
periods in each range through the model and over three settled periods at tt through the transistors (`make
spectrum`), with what the model leaves out, and doc/linearity_yield.rst the INL and DNL of 10,000 DACs drawn around the
model's table with the spread of each bit's current from the transistors' mismatch samples
(`make linearity-yield`).

Layout
------

.. figure:: mirror_core_layout.png

   mirror_core, drawn by layout/mirror_core.tcl in Magic: 83.66 um by 105.74 um, 8846 um².

.. figure:: array_layout.png

   The array, drawn by layout/array.tcl: 142 unit sources of 2 um / 10 um in one common-centroid grid of 11 by 13
   with a ring of dummy diffusion and poly, the cascodes and switch pairs in two rows above, 14249 um².

.. figure:: sink_layout.png

   The sink, drawn by layout/sink.tcl: six 140 um fingers a unit's bottom device in one mirror-symmetric row around
   the bias diode, cascodes and bias devices beside them, 36245 um².

.. figure:: ibias_layout.png

   ibias, drawn by layout/ibias.tcl: the NMOS copies of vbn and the PMOS copies of vbp in two interleaved rows with
   dummies at their ends, and the MIM decoupling above and below them, 423.70 um by 289.79 um, 122784 um².

.. figure:: vcgen_layout.png

   vcgen, drawn by layout/vcgen.tcl: the 17 replica units in one interleaved row with dummies at its ends, the
   amplifier's input pair and loads ABBA beside it, and the MIM on vc at one end, 377.55 um by 37.47 um, 14147 um².

.. figure:: drivers_layout.png

   The drivers, drawn by layout/drivers.tcl: a PMOS row and an NMOS row around a channel of Metal2 tracks, each
   receiver beside its cells, the outputs leaving straight up from their final stages, and the vlow MIMs over the
   rows, 250.80 um by 72.40 um, 18158 um².

The six leaves take 214,429 um² in all. Each layout script reads its sizes and the placement of matched units from
the leaf's netlist, so a size changed in a schematic moves the layout with it. In the same CI run each drawn leaf's
own configuration (signoff/NAME.toml, corners tt, ss_hot and ff_cold, and all five for vcgen) gave zero DRC errors,
an LVS match and its own row on the extracted netlist: mirror_core's current ratio, each 16-unit cell of the array
against the reference diode, the sink's units 2 to 4 against unit 1, each ibias copy against m times its master
(within 0.973 %), vcgen's offset against a driven nro (within 1.72 mV) and the drivers' crossings inside the window
that keeps one switch on (0.189 V of margin at worst). tools/layout_rules.py measured LU.b, the wide-line spaces and
the centroid offset of every matched group on each drawn GDS.

What is not covered
-------------------

- The routes between the six leaves are estimated wire loads, and the extraction is capacitance only, so the drop
  along the drivers' 2 um vdd and vlow tracks (about 12 ohm end to end) is not simulated. The macro is not
  assembled and the MIM decoupling is not yet drawn over the devices.
- Noise is not characterised, since no row of the specification asks for it.
- The supply, temperature and passive crossings that no locked corner reaches, among them tt and ss at 3.3 V and
  -40 C or 125 C, are run by `make crossings` on the short benches only (doc/crossings.rst), without mismatch. Their
  last run, at commit 793dc8b with all six leaves extracted, met every row.
- Mismatch is sampled with 30 fixed seeds at the corners that the rows name. The model bench and the planted faults
  run without mismatch.
- The model carries neither the dip and overshoot of a full-scale step nor the bias rails' recovery after a range
  change. Its DC output follows the current into iref, its response does not.
- With ngspice's default options a bench finds no operating point at tt and ss at -40 C, because the first Newton
  run from zero leaves the sparse solver's pivoting unable to recover. Start such a bench with `.option noopiter`,
  as benches/fixture.inc does, or lower pivtol to 1e-20 (signoff/pending, newton_from_zero_cold).
- There is no power-down and no on-chip reference.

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

The code and range pins take full-swing CMOS levels of the vdd domain. Their receivers clamp the input, so no gate
oxide sees more than 3.3 V at a 3.6 V supply. The benches drive them through 50 ohm with 0.5 ns edges. A full-scale
step settles within 1 LSB in 13 ns to 14 ns at the slowest corner, ss_hot (settling rows below). A change of
range moves the bias rails, and the output takes about 0.4 us to come within 1 LSB of the new range at code 63
(range_recovery), so change the range between bursts, not within one.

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

Every figure of the transistors comes from the whole DAC with mirror_core's extracted netlist and the other five
blocks from their schematics, with estimated wire loads on the routes between blocks. model_agreement compares the
Verilog-A model with that netlist.

Every figure of the table, the plots and the model section comes from one run: `signoff run signoff/idac.toml` as
.ci/run ran it on a fresh clone of commit 3bd7e60 with an empty HOME, 19 min 37 s on 8 cores, which ended in
SIGNOFF PASS. The table is typed out from that run's values.csv by tools/datasheet_table.py.

.. include:: datasheet_table.rst

Rows marked stretch in signoff/idac.toml (zero_code, inl_stretch, full_scale_sigma, range_recovery, ratio_r,
step_dip, step_overshoot, replica_offset) are reported and gate nothing.

Main curves
-----------

tools/plots.py (`make plots`) draws the figures from the same run's folders, and doc/plots/captions.rst names the runs
behind each of them. All are at tt, on the extracted core.

.. figure:: plots/ac_response.png

   Output current over a small-signal current into node A at codes 1, 32 and 63. The bandwidth grows with the code,
   since gm1 does, and the lowest is at code 1.

.. figure:: plots/ac_mt_short.png

   The same response at code 32 beside a copy of the DAC whose MT is a 1 ohm short (`make mt-short`, which edits
   only a copy under build/). The compensation takes the bandwidth from 189 MHz to 314 MHz in the 200 uA range and
   from 179 MHz to 322 MHz in the 800 uA range.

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
from a DC sweep of the transistors, and the response of the compensated mirror built from its own nodes: node A with
C_A, M1's gate with C1, the triode device as R between them, and M1 as gm1 about its code-32 operating point. For
the mirror alone this gives

.. math::

   \frac{i_{out}}{i_A} = N \frac{1 + s R C_1}{s^2 R C_1 C_A / g_{m1} + s (C_1 + C_A) / g_{m1} + 1},
   \qquad \omega_0^2 = \frac{g_{m1}}{R C_1 C_A}, \qquad \frac{\omega_0}{Q} = \frac{C_1 + C_A}{R C_1 C_A},

with a zero at 1 / (R C1). Two more nodes were needed to meet the model_agreement row: the source node of the
diode-side cascode (C_x against g_x), which adds a pole near 1 GHz inside the loop, and the output's own capacitance
C_out, which the load shares. Without them the model was 27.7 % fast, and with C_out alone 17.6 % slow, at tt in the
800 uA range (doc/failures.rst).

The model bench (`signoff sim signoff/idac.toml model --corner CORNER`) takes every parameter from the whole DAC
at the corner being judged: gm1 and the drain current of M1 and the conductance of MT from the operating point at
code 32, and each node's capacitance from its admittance at 10 MHz with the neighbouring nodes held at their DC
voltages. It writes them to model_params.json in its run folder, runs the model's and the transistors' AC at code
32, and prints both bandwidths and their difference. Nothing is taken from the response that it compares.

The model bench's figures at code 32, from the CI run, and under the planted fault mt_four_times_long (MT drawn
four times too long, so R and r grow four times), whose second entry mt_four_times_long_model the run caught by the
model_peaking row at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Transistors (MHz)
     - Model (MHz)
     - Error (%)
     - Q
     - Q under the fault
     - Model peaking under the fault (dB)
   * - tt
     - 200 uA
     - 314.2
     - 301.8
     - -3.9
     - 0.59
     - 1.32
     - 8.9
   * - tt
     - 800 uA
     - 321.8
     - 333.8
     - +3.7
     - 0.66
     - 1.48
     - 10.8
   * - ss_hot
     - 200 uA
     - 268.3
     - 264.4
     - -1.5
     - 0.58
     - 1.31
     - 9.0
   * - ss_hot
     - 800 uA
     - 272.4
     - 288.3
     - +5.8
     - 0.64
     - 1.45
     - 10.7
   * - ss_cold
     - 200 uA
     - 340.6
     - 324.9
     - -4.6
     - 0.60
     - 1.29
     - 8.4
   * - ss_cold
     - 800 uA
     - 352.5
     - 361.1
     - +2.4
     - 0.67
     - 1.44
     - 10.2
   * - ff_cold
     - 200 uA
     - 343.0
     - 326.0
     - -4.9
     - 0.59
     - 1.32
     - 8.8
   * - ff_cold
     - 800 uA
     - 352.6
     - 369.1
     - +4.7
     - 0.66
     - 1.49
     - 10.8
   * - ff_hot
     - 200 uA
     - 263.0
     - 261.5
     - -0.6
     - 0.57
     - 1.33
     - 9.3
   * - ff_hot
     - 800 uA
     - 265.0
     - 291.5
     - +10.0
     - 0.64
     - 1.49
     - 11.1

Q is that of the plan's two-pole mirror from the measured gm1, R, C1 and C_A. Without the fault the model peaks at
most 0.008 dB. Under the fault the transistors peak 7.3 dB to 9.5 dB at code 32 and the model follows them within
11 % on bandwidth. The model leaves out the couplings between its nodes (design review, finding 20), which is most of
what remains of its error.

Long records
------------

Records too long for CI use the model. doc/spectrum.rst gives the harmonics of the stepped-sine output over 64
periods in each range (`make spectrum`), and doc/linearity_yield.rst the INL and DNL of 10,000 DACs drawn around the
model's table with the spread of each bit's current from the transistors' mismatch samples
(`make linearity-yield`).

Layout
------

.. figure:: mirror_core_layout.png

   mirror_core, drawn by layout/mirror_core.tcl in Magic: 83.66 um by 105.74 um, 8846 um².

Only mirror_core is drawn: M1, the four output units, MRD and dummies in a common-centroid array of 10 um / 0.5 um
fingers, the cascodes beside them, and MT, MRO, MSP and MSU in a strip along the top, MT and MRO in n-wells of their
own. `signoff run signoff/mirror_core.toml` gave it zero DRC errors and an LVS match in the same CI run, with its
current ratio at worst 4.0036 (800 uA range, limit 3.92 to 4.08) and 1.0009 (200 uA range, limit 0.98 to
1.02) on the extracted netlist at ss_hot.

What is not covered
-------------------

- Only mirror_core is drawn and extracted. ibias, array, drivers, vcgen and sink are simulated from their
  schematics with estimated wire loads, so their figures will move once they are drawn.
- Noise is not characterised, since no row of the specification asks for it.
- The supply, temperature and passive crossings that no locked corner reaches are run by `make crossings` on the
  short benches only (doc/crossings.rst), without mismatch.
- Mismatch is sampled with 30 fixed seeds at the corners that the rows name. The model bench and the planted faults
  run without mismatch.
- The model is linear about code 32 in each range. Its gm1 does not follow the code, so its bandwidth at codes 1 and
  63 is not that of the transistors, and it carries neither the dip and overshoot of a full-scale step nor the bias
  rails' recovery after a range change. Its DC output follows the current into iref, its response does not.
- There is no on-chip reference and no thermometer-decoded upper segment.

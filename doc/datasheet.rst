=================
sevtank datasheet
=================

1. Description
==============

sevtank is a 4.0 GHz integer-N charge-pump PLL on IHP SG13G2 with sg13_lv
devices and one 1.2 V supply. It multiplies a 125 MHz reference by 32 for the
core clock of a many-core processor. A three-state PFD with delayed reset
drives a cascoded current-steering charge pump into a second-order passive
filter. The VCO is a complementary cross-coupled LC oscillator with
AC-coupled MOS varactors behind a local decoupling and a 5-bit
binary-weighted switched capacitor bank. Two CML dividers, a CML-to-CMOS
converter and a TSPC Johnson counter divide the tank by 32, and a CML buffer
with an inverter chain drives the clock spine. A control block clocked by the
reference presets the filter, finds the band by counting the divider's phase
against the reference, releases the loop, confirms the band with a window
monitor on vctrl and reports lock, held only while vctrl lies between the
monitor's thresholds, and a watchdog clocked by the feedback clears lock
within four reference periods when the reference stops.

Every figure below names its run and whether it comes from the schematic, the
model or an extracted layout. The capacitor bank is drawn, and every bench
that holds it simulates its extracted netlist (capacitance only). The other
blocks are schematics, simulated with the kit's models, junction areas from
the device models and estimated wire loads in every leaf. Model figures come
from the real-number model and the linear loop, with parameters from block
runs of the same corner. Random jitter is an estimate from simulated
sensitivities and device noise (section 5.4).

2. Pins
=======

The pins of the IP are listed in the following table. The register port and
every control output are synchronous to the reference.

========================= ========= ==========================================
Pin                       Direction Description
========================= ========= ==========================================
ref                       in        125 MHz reference, 50 ohm source, 80 ps
                                    edges
rst_n                     in        reset, active low, asynchronous assert,
                                    synchronous release
clk_out                   out       4.0 GHz CMOS clock into the spine driver
lock                      out       lock flag; cleared without a reference
                                    edge within 32 ns when the reference
                                    stops, and with vctrl beyond a
                                    monitor threshold
reg_addr[2:0]             in        register address
reg_wdata[7:0], reg_we    in        register write data and strobe
reg_rdata[7:0]            out       register read data, one cycle after the
                                    address
vdd, vss                  supply    1.2 V +-5 %
========================= ========= ==========================================

The control logic drives the analog top level ``sevtank_analog`` through the
pins in the next table.

============ ========= =====================================================
Pin          Direction Description
============ ========= =====================================================
en_bias      in        bias, reference and window monitor enable
mon_en       in        window monitor read enable; low: above and below
                       low and both hold latches in the inside state,
                       while the comparators go on deciding
en_vco       in        VCO and output buffer enable
div_rst      in        holds tspc_div8 at 1111
preset       in        PFD in reset, pump currents to the dummy branch,
                       vctrl and czero on the switched preset divider
                       (0.479 vdd)
trim0, trim1 in        pump current trim: 00, 01, 10, 11 give 1.0, 1.25,
                       0.75 and 1.5 times nominal
b0 to b4     in        band code; a higher code adds capacitance and
                       lowers the frequency
vctrl        analog    control voltage, 0.35 to 0.80 V in lock
q0 to q3     out       Johnson state of tspc_div8; q3 is the feedback clock
above        out       vctrl above the window monitor's upper threshold,
                       decided at the falling reference edge
below        out       vctrl below the window monitor's lower threshold,
                       decided at the falling reference edge
============ ========= =====================================================

3. Blocks
=========

The leaf blocks and their figures are listed in the following table. Power
is at typical, from the ``blocks`` bench of the sign-off run (chain run for the
VCO, prescaler, buffer and bias, ``pfdcp`` run at 0.575 V for the PFD and
pump).

============ ================================================== ===========
Block        Design                                             Power, tt
============ ================================================== ===========
bias         weak-inversion beta multiplier, rb in rsil,        0.26 mW
             start-up kick, PMOS mirror outputs
pfd          matched inverter pairs on ref and fb, static       0.12 mW
             resettable flip-flops, NAND and two inverters of
             reset delay (261 ps at tt, 367 ps at slow)
pump         six 62.5 uA cascoded steering cells (trim), two    0.72 mW
             cascoded OTAs holding the dummy branch at vctrl,
             two clamp loops with a 30 mV dead band that carry
             a whole side on the dummy branch,
             up-current servo from an always-on replica,
             preset divider of about 0.9 kohm switched onto
             vctrl and czero only during preset
lpf          R1 20.6 kohm rppd to czero, C1 21 pF and C2        0
             0.2 pF cap_cmim
vmon         two StrongARM comparators (NMOS input for the      0.024 to
             upper threshold, PMOS for the lower) deciding at   0.030 mW
             the falling reference edge, each behind a
             resistor-loaded preamplifier, hold latches that
             mon_en clears, rppd ladder of 313 kohm fed by the
             reference with taps at 0.785, 0.775, 0.380 and
             0.370 V, each tap and vctrl behind its own rppd
             and 1 pF, tap chosen by the held decision for
             11 mV of hysteresis, 0.5 pF on each comparator
             gate
bandgap      current-mode bandgap on 1 and 80 pnpMPA, 10 uA     0.033 to
             branches, NMOS-input amplifier on taps at 0.8 of   0.037 mW
             R2, PMOS and NMOS kicks, one 2.5 uA PMOS unit
             into the monitor's 313 kohm rppd ladder (5.6)
vco_core     100 um NMOS pair with capacitor-coupled gates on   4.81 mW
             a replica bias, 150 um PMOS pair, x80 tail mirror
             with a 2 Mohm, 3 pF gate filter bypassed while
             fast (div_rst) is high,
             two AC-coupled varactor groups on a tuning node
             behind 1.6 kohm and 0.29 pF, 0.64 pF fixed MIM
bank         31 units of 2 x 42 fF MIM with a 12 um switch,     0
             pull-downs and 100 kohm to vss, drawn (4.1)
coil         1.0 nH, 2.51 ohm (Q = 10 at 4.0 GHz), 40 fF a side 0
cml_div2     two CML latches, clock AC-coupled from the tank    2.04 mW
cml2cmos     AC-coupled self-biased inverters                   (prescaler)
tspc_div8    four TSPC flip-flops, self-correcting Johnson
             counter, held at 1111 by div_rst, q3 buffered for
             the PFD input
outbuf       AC-coupled CML stage, CML-to-CMOS with a duty      2.56 mW
             loop, four inverters into inv_16 and 20 fF
============ ================================================== ===========

The whole PLL draws 10.53 mW in lock at typical (``loop`` bench, transistor
run with the window monitor, spine driver excluded), 8.33 mW at slow and
13.44 mW at fast, of which the pump's clamps take about 0.1 mW. The window monitor draws 25.3 to 34.0 uW (``vmon`` bench,
1.14 and 1.26 V at every corner, with its wire estimates, ``signoff sim``
at each corner on the taps of section 5.5). The control
logic is not in the whole-PLL figure. The flow's power report of the routed
logic, with OpenSTA's default activity on every input, gives 5.8 mW at the
slow library corner and 8.8 mW at the fast one, of which the clock group
takes 1.1 and 1.8 mW (``make flow`` on the logic of section 6). The default activity overstates the logic in lock,
where the band and the registers hold and only the counters, the
synchronisers and the clock trees switch, so the logic adds between the
clock group's figure and the whole report's to the PLL's power. Before the VCO's start-up was mended and
the pump's servo added the PLL drew 8.92, 6.90 and 11.41 mW. The control
logic synthesises to 1700 sg13g2_stdcell cells and 26,001 um2 at the
typical corner (``make synth-logic`` on commit fce7d82), before placement,
against 1523 cells and 22,833 um2 before every step got its way out
(section 6.1), 1453 cells and 21,592 um2 before the thresholds became the
lock window (section 6.2), and 1190 cells and 17,873 um2 before the
confirmation and the watchdog. The power report above is of the routed
logic before the ways out.

4. Frequency plan
=================

The tank is a 1.0 nH coil model (Q of 10 at 4.0 GHz, 40 fF at each end), a
fixed 0.64 pF MIM capacitor, the cross-coupled pairs, two varactor groups and
the bank. The NMOS pair's gates are coupled from the tank through 1.35 pF
and biased through 5 kohm from a pair replica over a resistor share of vdd,
so the NMOS Vgs does not stack on the PMOS Vsg and the tail keeps 0.16 to
0.25 V at every corner. The bank's unit is two 42 fF MIM capacitors with a 12 um switch,
and bit k is 2^k repeated units. The two varactor groups have gate biases
0.2 V apart, each a reference plus the Vgs of a replica device, so the C-V
steps follow the threshold over corners and spread across the control
window. Every VCO run loads the tank with the prescaler (counter held in
reset) and the output buffer into its real load, and feeds vctrl through the
filter from a 100 kohm source.

4.1 Bank layout
---------------

The bank is drawn by a Magic script (``layout/bank.tcl``, ``make layout``)
from the kit's cap_cmim, sg13_lv_nmos and rhigh generators. Its 31 units sit
in 8 rows of 4 at a pitch of 15.0 um by 16.3 um, with bit 4 in the lowest
four rows and the single unit of bit 0 in the top row. The outp strips on
TopMetal1 rise from the lowest capacitor to a bus above the array, and the
outn strips fall from the highest to a bus the same distance below it, so
every unit sees the same wire on both sides. The switch and pull-down
fingers stay on Metal1 and are joined on Metal3, because the generator's
Metal2 straps put 3.3 fF between the two switch nodes of a unit. Each
100 kohm leak resistor is four 9 um rhigh segments in series. Every port is
labelled on metal in the top cell. The layout is shown below (from the GDS by
``make layout-plot``).

.. image:: plots/bank_layout.png

The bank's own sign-off configuration runs Magic's DRC, LVS against the
schematic and the ``bank_ac`` bench on the extracted netlist, which reads the
differential capacitance between outp and outn at 4.0 GHz at every code
with the bank's nodes at the tank's common mode. The results are given in the
following table (``signoff run signoff/bank.toml``, extracted layout).

================================ ========= ========= =========
Figure                           tt        slow      fast
================================ ========= ========= =========
Capacitance at code 0 (fF)       276.4     287.7     266.8
Capacitance at code 31 (fF)      723.6     788.2     658.4
Mean code step (fF)              14.42     16.15     12.63
Largest step error (% of mean)   0.90      0.82      1.01
================================ ========= ========= =========

DRC reports no errors, LVS matches, and the bank measures 64.8 um by
138.4 um (8968 um2). The schematic without wire estimates reads 158 fF at
code 0 and a mean step of 16.4 fF at typical (``bank_ac`` run by hand on the
schematic). The layout adds the switches'
drain and wiring capacitance to every unit, which raises code 0 by 118 fF
and takes 12 % off the step.

Magic's netlist holds 2399 couplings under 0.1 fF, which make a VCO run 40
times slower than on the schematic. The extracted view that the benches
simulate (``scripts/bank_reduce.py``) merges the resistor chains and the
switch fingers as LVS does and lumps the couplings under 0.1 fF to ground,
half at each end. It keeps 902.6 of Magic's 936.3 fF, and a 5 ns VCO run
on it read 3.9048 GHz against 3.9049 GHz on Magic's netlist (two runs by
hand at tt, 15.5 s and 411 s of CPU).

4.2 Bands
---------

The main sign-off configuration gives the bank its layout, so every bench
that holds the bank (``vco``, ``blocks``, ``loop`` and ``noise``) simulates
the extracted view, and the other blocks are schematics with their estimated
wire loads. The band figures at each corner are given in the following
table, from the ``vco`` bench (all 32 codes stepped inside one transient at
0.35 and at 0.80 V, trap with a 5 ps maximum step, and the drift runs)
and, for Kvco and vctrl at 4.0 GHz, the ``blocks`` bench (close-spaced
curves of the bands near 4.0 GHz from settled starts). The tt column comes
from ``signoff sim`` of both benches, the slow and fast columns from
``scripts/blocks.py vco`` and ``scripts/vcoruns.py blocks`` by hand on the
extracted bank, all on commit 5c73f2f. Kvco is the slope of the 90 mV
segment of the curve that holds 4.0 GHz.

================================ ========= ========= =========
Figure                           tt        slow      fast
================================ ========= ========= =========
Coverage, low end (GHz)          3.709     3.615     3.789
Coverage, high end (GHz)         4.283     4.236     4.299
Least overlap of adjacent bands  109.9 %   83.7 %    125.1 %
Least band width (steps)         2.09      1.83      2.33
Least swing over the band table  0.896     0.734     1.033
(V)
Bands reaching 4.0 GHz           13, 14    9, 10     17, 18
Kvco at 4.0 GHz (MHz/V)          93.2,     101.3,    94.6,
                                 95.0      98.6      84.3
vctrl at 4.0 GHz (V)             0.451,    0.427,    0.514,
                                 0.634     0.625     0.688
Chosen band's frequency at the   4.0120    3.9923    4.0078
preset voltage (GHz)
Band step there (MHz)            17.5      19.8      16.0
vctrl at -40 C, low placement    0.486     0.387     none
(V)
vctrl at -40 C, high placement   0.665     0.564     none
(V)
vctrl at 125 C, low placement    0.493     none      0.428
(V)
vctrl at 125 C, high placement   0.678     none      0.609
(V)
Drift margin, worst placement    122.1     37.3      77.9
(mV)
================================ ========= ========= =========

Since commit b6036d2 the band table runs at the window's two ends only,
and the band step that overlap and width count in is the mean of the steps
there, which lay within 1.3 % of the step read at 0.575 V at tt. With it
the sign-off run of section 12 reads a least overlap of 84.7 % and a least
width of 1.85 steps, both at slow (section 8).

A corner at one temperature extreme is held only against the other, so
"none" marks the extreme it sits at. Before the VCO was mended for start-up
at ss and -40 C (section 9), the same bench in the two-core sign-off run of
commit 84c6808 gave coverage from 3.702 to
4.278 GHz at tt, 3.578 to 4.195 GHz at slow and 3.810 to 4.342 GHz at fast,
least overlaps of 137.8, 112.7 and 151.1 %, least widths of 2.40, 2.14 and
2.57 steps, least swings of 0.773, 0.487 and 0.933 V, and drift margins of
49.3, 55.9 and -0.9 mV. The larger swing flattens the varactors' mean C-V,
which narrows the bands, and the smaller drift of the chosen band at fast
brings the drift_window row there above zero. The fixed
capacitor went from 0.74 to 0.64 pF with the wider PMOS pair and the
coupling capacitors, which keeps the range centred.

The bank's extracted view shrinks its step by 12 % against the schematic
with wire estimates, so the fixed capacitor was first re-centred from 0.79
to 0.74 pF for the drawn bank. At 0.64 pF the high end keeps 136 MHz of
margin at slow and the low end 111 MHz at fast.

Every VCO run that reads a band's frequency also reads the code's
differential amplitude, half the peak-to-peak of v(outp) - v(outn), in each
half of its read window. A code whose amplitude is under 0.25 V or falls by
more than 2 % a ns has a stopped oscillator, and the run fails with the
code, the voltage and both amplitudes, and gives no frequency. Running codes
fall by at most 0.3 % a ns after a code step at typical. The least amplitude
over the band table is printed as swing_min_v and given in the table above,
and the vco_swing row holds it at 0.5 V or more at every corner.

The start-up margin is the core's negative conductance over the loss of the
coil and the bank at the tank's resonance, read code by code from an
operating point and an AC run of the VCO on its loads (``vco_startup``
testbench, ``python3 scripts/vcoruns.py startup``). The varactors', gate
bias's and loads' losses are taken off the core. At code 31 and 0.35 V, the
worst code, it is 2.17 at slow and 2.62 at ss, 1.14 V, -40 C with wcs
passives (runs of commit 5af3846). With DC-coupled NMOS gates it was 1.24 at
slow and 0.85 at that crossing, and the codes under about 0.94 were those
whose oscillation stopped.

The drift margin is read at the worst placement of 4.0 GHz within the
chosen band. The search keeps a band whenever 4.0 GHz lies within half a
band step of the band's frequency at the preset voltage, so a die may lock
anywhere in that range. The bench reads the chosen band's frequency at the
preset voltage from two settled runs 45 mV either side, the band step from
its neighbours in the band table, and the band's curve at the other
temperature extreme from settled runs at 0, 0.35 to 0.80 V and the supply.
Both ends of the range, the preset frequency less and plus half a step, are
held against that curve, and the margin is the least distance of the vctrl
they need from the window's ends.

At ss devices, 1.14 V and -40 C with typical passives the settled run at
0 V stopped at ngspice's first time step (failure note 121). A settled
start that stops within its first picosecond is run once more with a 20 fs
first step, and the close-spaced curves and the ``blocks`` bench run
through there. The close-spaced curves of the four other crossings ran
without a retry (``scripts/vcoruns.py blocks`` by hand on commit
5c73f2f).

The tuning curves at typical are shown below.

.. image:: plots/tuning_curves.png

4.3 Tail filter state
---------------------

In the chip fast (div_rst) is high through reset and the amplitude wait
and low from the band search on, so the tail mirror's gate (gate_t) sits
behind its 2.2 Mohm filter in the search and in lock. The filter resistor
then carries the net leakage of gate_t, which is the tail's gate current
and, at 125 C, the junction leakage of the bypass PMOS in the other
direction. Its drop moves the tail current and every band, and it arrives
over the filter's time constant of 9 to 14 us after the bypass opens. The
drop is given in the following table, from operating points of the
``vco_sweep`` deck with fast low and high (code 15, 0.575 V), with the
shift of the chosen band at the preset voltage and of vctrl at 4.0 GHz
between the runs of section 4.2 and the same benches by hand on commit
3ae80bd, which read every curve with the bypass closed.

============ ============ ============ ============== ===============
Corner       gate_f less  Tail current Chosen band at vctrl at
             gate_t (mV)  (%)          preset (MHz)   4.0 GHz (mV)
============ ============ ============ ============== ===============
tt           +0.62        -0.54        +0.72          -6.6, -8.4
slow         -1.38        +0.88        -0.95          +9.2, +10.0
fast         +1.16        -1.14        +2.16          -22.9, -27.4
ss_cold      +0.21        -0.23        not run        not run
ss_cold_wcs  +0.24        -0.28        not run        not run
ff_hot_low   +0.56        -0.34        not run        not run
============ ============ ============ ============== ===============

Every run that gives Kvco, vctrl at 4.0 GHz, the model's measured bands,
the loop's fitted oscillator, the drift margin, the whole-PLL runs or the
pushing is read in the chip's state. These runs start settled. The priming
run and the settled runs hold fast low, and the settled start leaves gate_t
to the operating point, which sets it from gate_f less the filter's DC
drop, because the priming run's own gate_t still holds its start's kick
through the tail's Cgd (0.6 to 0.7 mV at tt). A snapshot with the bypass
closed is refused, so the whole-PLL runs, whose operating point has
div_rst high, start with it open as well. Their 16 ns lead moves the
switch gates an eighth of the way toward on, and the mean of gate_t stays
within 0.12 mV of its operating point over the lead at fast.

The runs that step all 32 codes from a plain start (the band table, the
``blocks`` bench's preset column and the window ends) keep the bypass
closed. With it open, each code step moves the tail's drain and kicks
gate_t by 0.036 of the move for the filter's time constant, which over the
bank at tt put gate_t from 0.1 mV below to 1.4 mV above its DC level, more
than the drop itself. With the bypass closed those tables carry the
offset of the table above, at most 2.2 MHz, against a least coverage
margin of 111 MHz (low end, fast). Adjacent bands move together within
0.1 MHz at tt, so the overlap and the width move by about 1 % of a step,
and the tail current moves the least swing by about 1 %. The model scales
the bands that it has no curve for by their ratio to the nearest measured
band within the same table (section 7), so the offset does not reach its
band table.

Where the filter is open, transients move gate_t by the following amounts.
A settled run at another code or vctrl than its snapshot takes the kick of
its own tail drain's move, +0.10 to -0.24 mV between 0 V and vdd at tt
(+0.06 to -0.16 mV inside the window) and -0.17 mV one code away at fast,
which bends Kvco by under 1 %. The
2f swing on the tail's drain (70 mV peak to peak at tt) raises the tail's
mean gate current from 0.2829 to 0.2834 nA, 1 uV of drop. The ``noise``
bench's kicked run starts plain with fast low and keeps its start's kick,
0.7 mV at tt. The control logic's 8-cycle align step raises div_rst for
64 ns, in which the switch gates reach 35, 33 and 42 % of vdd at tt, slow
and fast, so the bypass stays open, and gate_t moves by at most 0.06 mV and
returns within 600 ns. These figures come from copies of the
``vco_sweep`` and ``loop_tr`` decks run by hand on commit 5c73f2f (failure
note 120). The ``loop`` bench by hand at fast read the probe against the
curves at -0.48 MHz, the drift of the unstepped run at 12.5 ps and the model
against the transistors at 7.5 %, against -0.60 MHz, 14.7 ps and 6.0 % on
commit 3ae80bd.

5. Loop
=======

5.1 Pump, filter and vctrl node
-------------------------------

The pump delivers 250 uA at trim code 00 from a weak-inversion beta
multiplier with its resistor in rsil, and the filter resistor is rppd, so
Icp R1 stays between 4.96 V (slow) and 5.64 V (fast). A servo matches the up
cells to the down cells at the operating vctrl. An always-on replica of 0.6
of a cell drives a node of its own, and a folded-cascode amplifier with NMOS
and PMOS input pairs compares that node with vctrl (through a 4 us low-pass
that is shorted during preset) and sets a trim device that supplies a fifth
of the PMOS reference current. The down side is the reference of the
servo. The PFD's reset delay is two inverters, which gives 261 ps at
typical, 367 ps at slow and 190 ps at fast. The switches reach 90 % of
their current 38 to 78 ps after the PFD outputs cross mid-supply (52 to
56 ps at tt, 73 to 76 ps at slow, 41 to 43 ps at fast, ``pfd_timing`` deck
by hand at the corners and crossings of section 9), so the pulse is 4.1 to
4.9 times the turn-on. A shorter pulse would halve the pump's on time, but
the pulse must also outlast the trailing output's rise. Loops of 187 to
254 ps at slow cut that rise short, and the gain at a 25 ps offset then
read up to 1.88, or the gain at 100 ps and 0.35 V at ff_wcs fell to 0.892
against the pump_gain row's 0.9 (failure notes 111 to 113).

The side that is steered away from vctrl runs into a dummy branch, which
two cascoded OTAs hold at vctrl. With one side on for a whole pulse, the
other side's full current (250 uA at trim code 00, up to 457 uA at fast and
code 11) lands on the dummy, far beyond the OTAs' tails, so two clamp loops
share the dummy with them. A PMOS output holds the dummy no lower than
about 30 mV below vctrl and an NMOS output no higher than about 30 mV above
it, each driven by a copy of the servo's folded-cascode amplifier whose
pair widths of 1.5 to 1 set the band. Inside the band both outputs are off,
so in lock the OTAs alone set the dummy. With a whole side on the dummy
the ``pump_dummy`` deck reads 21 to 61 mV at every corner and crossing
over 0.35 to 0.80 V (by hand on commit 5c4966e), and the clamps add 71 uA
of idle current at tt. At the start of a long one-sided pulse the dummy
still leaves vctrl by 0.25 to 0.44 V until the clamp's amplifier has slewed
its output gate, 42 ns at ss_cold and 0.35 V, the one waveform read
(``pump_dummy_pulse`` deck by hand). The decode and steering gates hold no
node that floats when both devices of a stack are off, and the servo's
trim device has its source on a reference copy, so the pump stays off
without i_cp (failure notes 108 to 110).

While preset is asserted the PFD is held in reset, both pump currents run
into the dummy branch, and a divider of rppd (0.479 vdd, 0.9 kohm) is
switched onto both ends of R1 through pass gates, so C1 charges through the
divider alone. In lock the divider is switched off at its top and draws no
current. At mid-supply the pass gates have little gate drive, and at ss
devices, 1.14 V and -40 C their PMOS halves are off and their NMOS halves
near threshold. The NMOS halves are therefore sized at that crossing
(40 um on czero, 8 um on vctrl and on the servo's filter bypass), where they
are 0.54, 3.0 and 2.1 kohm. With the earlier gates, a quarter to a half as
wide, the preset took 291 ns at ss_cold_wcs and was still rising through
the hold window (failure note 125). In lock the wider NMOS halves leak from
vctrl and czero to vss, about 5 nA per um of width at ff devices and
125 C, which the ``pfdcp`` decks count with an ammeter on each filter node.

The ``pump_preset`` deck starts C1 and vctrl at 0 V with the reference
running and the feedback stopped. Settling is the last exit from a 5 mV
band about vctrl at 319 ns, and the hold is the largest deviation of vctrl
from the divider over 256 to 320 ns. The logic holds preset for 64
reference cycles (512 ns) and gives half of that to the bias start-up,
while the deck runs the bias from its operating point, so the window opens
after the other half. The figures are given in the following table
(schematic, the deck by hand on commit 704afac).

============ ========== ========= ===========
Corner       Settling   Hold      vctrl (V)
             (ns)       (mV)
============ ========== ========= ===========
tt           121        0.021     0.5744
slow         150        0.162     0.5450
fast         94         0.002     0.6039
ss_cold      141        0.170     0.5452
ss_cold_wcs  158        0.443     0.5454
ff_hot_low   119        0.019     0.5460
ff_wcs       139        0.069     0.6044
ss_bcs       101        0.024     0.5442
============ ========== ========= ===========

The loop takes the pump's gain near lock, the charge per cycle per unit
offset, from the ``pfdcp_gain`` deck, which carries the filter and the
VCO's tuning input as the pump's load. Its reference and feedback run
eight cycles, the feedback early and then late by 25 ps and by 100 ps.
Ammeters on both filter nodes give the charge that leaves the pump, and the
charge held on the pump's own pin capacitance is added, because the pin
holds part of each pulse's charge at the end of a cycle while vctrl relaxes
through R1. The static phase error rows run the ``pfdcp`` deck, which is
the first four of those cycles with the charge tolerance relaxed from
1e-16 to 1e-15, so the 60 mismatch samples no longer simulate the 100 ps
offsets. Over the nine points of the table it reads the phase error within
0.24 ps and the reset pulse within 0.2 % of the ``pfdcp_gain`` deck. The
figures are given in the following table, with fb driven, like ref, from a
50 ohm source with 80 ps edges; with tspc_div8's own q3 edge the lock
offset is larger at tt and fast, and that case is not in this table
(schematic, ``pfdcp_gain`` bench by ``signoff sim`` on commit d476dde, the
same deck and seeds as the sign-off run).

============ ========= ========== ========== ========== ==========
Corner       vctrl (V) Phase      Gain/Icp,  Gain/Icp,  Static up,
                       error (ps) 25 ps      100 ps     down (uA)
============ ========= ========== ========== ========== ==========
tt           0.35      +4.9       1.003      0.961      245.9, 245.4
tt           0.575     +1.6       1.062      1.027      251.2, 251.1
tt           0.80      +3.0       1.018      0.994      252.3, 252.2
slow         0.35      +8.2       0.987      0.971      205.4, 204.7
slow         0.575     +5.6       1.040      1.033      212.4, 212.3
slow         0.80      +6.9       0.993      0.990      213.8, 213.8
fast         0.35      +2.9       1.006      0.932      301.0, 300.6
fast         0.575     -0.2       1.078      1.012      305.1, 304.9
fast         0.80      +0.6       1.047      0.993      306.0, 305.9
============ ========= ========== ========== ========== ==========

The wider preset pass gates add about 24 fF to the pump's pin (310 fF at
tt and 0.575 V), which raised both gains by 1.4 % there against the pump
of commit 3ae80bd (``pfdcp`` deck of that commit by hand). Their leakage
from C1, which that deck did not count, moves the phase error by +0.2 to
+0.35 ps at slow and by +7.9 ps at ff_hot_low and 0.80 V, to 10.9 ps
(``pfdcp_gain`` deck by hand).

Before the servo the up cells left saturation at the window's ends while
the PMOS reference did not. In the two-core sign-off run of commit 84c6808
the phase error was then -11.7 to +5.3 ps at
tt and -27.2 to +23.5 ps at slow, the least gain 0.909 (slow, 0.35 V), and
at slow the static up current was 217.6 uA against 204.7 uA down at 0.35 V
and 207.7 against 213.8 uA at 0.80 V (``pfdcp`` runs by hand at slow on the
previous pump).

Over the 20 mismatch samples at tt, fb with the reference's edges, the
worst static phase error is 25.65 ps (0.35 V, sample 4, ``pfdcp`` bench
by ``signoff sim`` on commit d476dde). On the pump of commit 5af3846 it was 19.98 ps at tt, 32.15 ps
at slow (0.35 V, sample 4) and 17.89 ps at fast (0.80 V, sample 13). The
servo corrects the systematic difference but not the random mismatch
between its replica and the cells, so the samples spread more than the
nominal runs. The least gain over those samples was 0.86 (fast, 0.35 V).
The pump_gain row judges the nominal run, and the samples no longer read
the gain. The pin
correction may read up to 5 % high: with series ammeters in the output
switches a scratch run read 4 to 5 % less than the corrected bench on an
earlier pump.

The vctrl node is measured in each ``blocks`` run by an AC run at 3 MHz
(``vctrl_node`` deck): the pump side holds C2, 0.21 to 0.27 pF of the
pump and 0.10 to 0.16 pF of the window monitor's two input networks, and
the VCO side 0.49 to 0.73 pF behind the 1.42 to 1.77 kohm decoupling
resistor. The model and the linear loop take these values at the
vctrl of each band.

5.2 Bandwidth, margin, lock time and spur
-----------------------------------------

The model figures at each corner are given in the following table, from the
``blocks`` bench of the sign-off run. Bandwidth is the open-loop unity-gain
frequency of each band reaching 4.0 GHz, and the closed-loop -3 dB frequency
is given beside it.

================================= ============= ============= =============
Figure                            tt            slow          fast
================================= ============= ============= =============
Bandwidth (MHz), by band          2.19 (13),    2.12 (9),     2.51 (17),
                                  2.31 (14)     2.19 (10)     2.30 (18)
Phase margin (deg), least         57.0          56.6          55.8
Closed-loop -3 dB (MHz), range    3.76 to 3.93  3.64 to 3.74  3.87 to 4.34
Decoupling pole over bandwidth,   65.5          60.4          65.8
least
Lock time, worst of 32 (us)       9.15          9.51          8.94
Reference spur (dBc)              -88.7         -99.5         -94.6
Model assertions fired            0             0             0
================================= ============= ============= =============

The window monitor's input networks add 0.10 to 0.16 pF to the pump side
of vctrl, which lowered the bandwidth by 1 to 2 % and the least phase
margin by 1.3 to 2.0 deg against the two-core sign-off run of commit
5af3846 (2.14 to 2.56 MHz, 57.8 deg). Its kick at the falling reference
edge moved the spur by +1.1 dB at tt and -3.3 and -1.6 dB at slow and
fast. The confirmation, the shorter search windows and the lock rules
brought the lock time from 11.73, 12.05 and 11.50 us in that run to 9.15,
9.51 and 8.94 us. Before the VCO was mended and the pump given its servo
and a shorter reset, the same bench in the two-core sign-off run of commit
84c6808 gave spurs of -87.4, -87.4 and -84.8 dBc, bandwidths of 2.08 to
2.67 MHz and a least phase margin of 57.4 deg.

Lock time is the worst of 8 start phases (spread over one divider clock,
since the divider is reset at release and the CML prescaler is not) and 4
positions of 4.0 GHz within a band step (the band table shifted by quarter
steps), from reset release to the offset settled within 10 ps of its final
value. The window monitor's thresholds are those of the ``vmon`` deck at
the corner, moved inward by their 3 sigma offsets (section 7). No position
needed a confirmation step, so the figure is the search and the settling
alone; the logic bench's cases with one step lock 12.96 us after release
(section 6.5). The spur comes from the vctrl ripple of the PFD, pump and
filter at zero net charge, read at the vctrl of the band that the search
keeps, not over the window (``spur`` deck at the static phase error of
that vctrl), at 125 MHz with the largest Kvco of the corner. The
decoupling pole is at least 50 times the bandwidth at every corner with
the 1.6 kohm resistor.
With 2 kohm it was 46 times at the slow corner, because the varactor
channels add 0.2 to 0.4 pF to the decoupling capacitor.

The model's lock transient from reset release in the worst case at typical
is shown below, beside the settling run.

.. image:: plots/lock_transient.png

5.3 Closed loop on transistors
------------------------------

The closed loop is shown by two runs at each corner, as the specification
allows where a settling run on transistors would take over 30 minutes. The
settling run has the PFD, pump, filter, bias and the VCO's tuning input on
transistors, with a behavioural oscillator and divide-by-32 fitted to the
close-spaced curve of the chosen band, and starts with the reference 200 ps
late, for 120 reference cycles at a 100 ps maximum step. The transistor run
has every analog block on transistors. The whole PLL starts from the VCO
core's node voltages at the end of a 26 ns priming run of the chosen band
(section 12), so its lead is 16 ns where a plain start needed 40 ns. Its
vctrl is held through a transmission gate for the first 14 ns, and preset
is high for the first 0.2 ns, which resets the PFD as the control logic's
preset does. A probe run with the reference held low gives the PLL's own
frequency and its held vctrl over 5 to 8 ns, as early after the start as
the VCO sweep reads its curves, against the close-spaced curve at that
vctrl, and again over the last 3 ns of the lead. A second probe at the
voltage corrected by Kvco from the late reading releases the divider and gives the first q3 rise after release,
and it leaves ngspice snapshots (``snsave``) 4 to 7 ns after release. The
plain run continues the second probe from its last snapshot before the
first reference edge (``snload``), so its start-up and first q3 rise are
those of the probe, and it leaves a snapshot just before the stepped edge,
from which the stepped run continues with the reference stepped 50 ps
early. Both go ten reference cycles from lock, and the count, drift and
power are read over those ten cycles from the first edge.

The loop figures at each corner are given in the following table, from the
``loop`` bench of the sign-off run (schematic, model where marked).

==================================== ========= ========= =========
Figure                               tt        slow      fast
==================================== ========= ========= =========
Band, start vctrl (V)                14, 0.626 10, 0.612 17, 0.498
Settling run: wander over the last   0.290     0.303     0.259
8 cycles (ps)
Settling run: time to stay within    0.40      0.38      0.43
10 ps of the final offset (us)
Settling run: vctrl in lock (V)      0.626     0.613     0.499
Probe against the VCO sweep (MHz)    +0.11     +0.21     -0.61
Probe, late reading against early    -1.11     -0.88     -1.79
(MHz)
Transistor run: count error          0         0         0
Transistor run: correction sign      +1        +1        +1
Transistor run: first offset (ps)    -1.46     -1.35     -1.57
Transistor run: drift of the         10.5      3.9       16.1
unstepped run, ten cycles (ps)
Transistor run: kickback ripple at   1.37      0.93      1.57
the pump's output (mV)
Transistor run: power (mW)           10.43     8.24      13.30
Step response peak, mid-cycle (mV)   23.2      20.4      25.2
Model against transistors (%)        2.6       6.5       6.9
==================================== ========= ========= =========

The transistor runs carry the window monitor with its two synchroniser
loads, and the settling run does not, because its oscillator and divider
are a fit (its wander is the same as before to the fs). Against the two-core
sign-off run of commit 5af3846 the monitor moved the drift from 9.8, 3.2
and 14.8 ps to 10.5, 3.9 and 16.1 ps and the power up by 0.03 mW.

The capacitor-coupled NMOS gates and the varactors settle for tens of ns
after the tank starts from its small swing, which moves the frequency by
about 1 to 2 MHz between the probe's two readings at fixed vctrl. With the
8 ns lead the unstepped run drifted 22.8 ps at tt (section 12).

The model is compared with the transistors on the stepped run less the
plain run, read at the middle of each of the 8 reference cycles after the
step, between pump pulses. Every edge of the stepped run comes 50 ps early,
so the difference of the two waveforms also holds each cycle's switching
spike shifted by 50 ps, which the model's matched pump does not have. Read
point by point the difference is 58 to 83 %, all of it in those spikes.

Before this sign-off run the settling run went 220 cycles at a 20 ps step,
and the wander over its last 8 cycles read 0.027, 0.042 and 0.021 ps. Over
120 cycles the offset still follows the loop's R1 C1 tail toward its static
phase error, by about 0.6 ps over the last 8 cycles at tt, and the old run
cut at 120 cycles read 0.32 ps. The drift of the unstepped run now counts
the first cycle after release, where twelve cycles started it at the third
(8.0, 14.5 and 0.4 ps before).

The first offset of the unstepped run is within about 1 ps of the aligned
state at every corner. A loop run started aligned still drifts toward the
loop's own static phase error, which is set by the pump's mismatch and by
the edges at the PFD's inputs.

5.4 Random jitter
-----------------

Random jitter is an estimate from simulated sensitivities and device noise
densities. ngspice has no periodic noise analysis and its devices are silent
in transient, so no run of this section holds noise, and the jitter of a
noiseless run is never read as random jitter. The figure is the rms phase
noise at the output from 10 kHz to 62.5 MHz, summed over every source after
the linear loop of section 5.2 has shaped it, and converted to time at the
oscillation frequency. All inputs are runs of one corner on the schematic,
with the bank's reduced extracted netlist as sign-off uses it, and the
combination is the model.

The ``noise`` bench measures what it needs at its own corner, as the
``blocks`` bench does: the close-spaced tuning curves of the bands near
4.0 GHz inside the control window, the chosen band's Kvco and vctrl at
4.0 GHz, the pump gain and the reset pulse (``pfdcp`` deck), the vctrl node
(``vctrl_node`` deck), the filter (``lpf_ac`` deck) and the divider delay
(chain run). It then runs the three noise decks below. The band and its
vctrl are those that the loop's calibration chooses, because the curves come
from the same runs.

5.4.1 VCO phase noise
~~~~~~~~~~~~~~~~~~~~~

The VCO's impulse sensitivity function (ISF) comes from one transient of the
VCO on its real loads (``noise_isf`` deck): the prescaler with its counter
held in reset, the output buffer into inv_16 and 20 fF, and vctrl fed
through the loop filter from 100 kohm at the chosen band's 4.0 GHz value.
The run uses trap with a maximum step of T/100 (2.5 ps) and KLU. At the
same operating point a run at T/200 (1.25 ps) gave the cycle-averaged ISF
rms 0.8 % (outp) and 2.4 % (tail) lower and the jitter 0.04 % lower, while
T/50 raised the tail ISF by 15 to 23 % (runs by hand at tt). From 5 ns on, two
bench current sources drive 36 trapezoid pulses of 15 fC or 30 fC (about
1 % and 2 % of q_max), 8 cycles apart, as listed in the following table.

============ ====== ========== ==========================================
Kicks        Into   Charge     Phases
============ ====== ========== ==========================================
0 to 19      outp   15 fC      0 to 0.95 of a cycle in steps of 1/20
20 to 23     outp   30 fC      those of kicks 0, 5, 10 and 15
24 to 33     tail   15 fC      0, 0.15, 0.2, 0.35, 0.4, 0.55, 0.6, 0.75,
                               0.8 and 0.95 of a cycle
34, 35       tail   30 fC      half a cycle after kicks 24 and 29
============ ====== ========== ==========================================

The tail is the common source of the NMOS pair (``xcore.source``), where the
tail current enters the core. The pair steers that current into each tank
node in turn, so the tail's ISF repeats every half cycle, and the tail
phases are staggered to fall on 10 different twentieths of a half cycle.
The larger kicks check that the response is linear, and at the tail they
also check the half-cycle symmetry. The phases are planned on a 250 ps
period, and because the oscillator runs a few MHz away from 4.0 GHz, the
measured phases slip by about 0.01 cycle from one kick to the next.

The rising zero crossings of v(outp) - v(outn) are fitted as one drift (a
Legendre series of degree 8 in the cycle count, which takes up the creep
after the start) plus one step after each kick. The 6 crossings after each
kick are left out of the fit while the amplitude recovers. A later crossing
is a phase delay, and the phase step per unit charge is the ISF over q_max.
q_max is only a scale here (twice the coil's resonant capacitance times the
single-ended amplitude), because it cancels in the phase noise. The fit's
residual gives the covariance of the steps, and from it the standard error
of the tail ISF's mean. The linearity figure compares each larger kick with
the smaller kicks' ISF interpolated to its phase.

The device noise comes from ``.noise`` at 10 points of one unkicked cycle of
the same run (``noise_tank`` deck). The core, the bank, the prescaler and
buffer inputs and the bias block are biased with both tank nodes held
through 1 ohm at the voltages of that phase. The coil is left out of this
deck, because its 2.51 ohm would short the two held voltages, and its loss
is added as the parallel resistor R_s (1 + Q^2) across the tank. Two noise
analyses give each device's contribution to v(outp) and to v(outn), which
are 1 ohm times its noise current into each node. Each device's white
density is read at 4.0 GHz, and its flicker coefficient (density times
frequency) from its flicker parts at 1 kHz.

A third analysis holds the tail node as well, through 1 ohm at its voltage
of that phase, and reads v(xcore.source). The kicks measure what the tail
node's own capacitance and the pair do with a charge put into that node, so
the noise to weigh with the tail ISF is the current that the tail path
drives into the node when it is held, not what is left of it after the tail
capacitor and the pair.

The free-running phase noise follows Hajimiri and Lee, with each device's
density over the cycle as its noise modulation. For a device whose current
reaches one tank node,

    L(df) = [ mean(G^2 S_w) + mean(G sqrt(K))^2 / df ] / (2 q_max^2 (2 pi df)^2)

where G is the ISF of that node at the phase, S_w the white density and K
the flicker coefficient at that phase, and the means run over one cycle.
The white term is the rms of the effective ISF and the flicker term its
mean (dc value). outn takes the ISF of outp half a cycle later. A device
that reaches both nodes adds its two node terms, and because ``.noise``
gives no sign, the two are taken with the relative sign that gives the
larger result. The device terms add as powers.

The tail path (the tail, its diode, the enable and filter parts at its gate
and the bias block) enters through the tail ISF G_t instead,

    L(df) = [ mean(G_t^2 S_2f) - mean(G_t sqrt(S_2f))^2 + mean(G_t sqrt(S(df)))^2 ]
            / (2 q_max^2 (2 pi df)^2)

where S_2f is the white density at 8.0 GHz, near the tail ISF's first
harmonic, and S(df) the whole density at the offset, flicker included.
The mean of the effective ISF takes the noise at the offset and the rest of
it the noise near the harmonics. At typical the two densities
differ by 29 dB (device noise runs of the bench by hand at tt, DC-coupled
core), because the mirror carries the noise of the
diode, the enable pass gate and the bias block's output mirror up to the
pole at the tail gate (about 8 MHz).

5.4.2 Pump and filter
~~~~~~~~~~~~~~~~~~~~~

The pump's output noise current comes from ``.noise`` with up and dn held
high and upb and dnb low through 50 ohm, vctrl held through 1 ohm at the
chosen band's 4.0 GHz value and czero held at the same voltage
(``noise_pump`` deck, bias block included). In lock both currents flow only
for the PFD's reset pulse, and one flows for the static phase error. The
white density is weighted by the fraction of the 8 ns cycle taken by the
reset pulse and the magnitude of the static phase error, and the flicker
part by the square of that fraction. Counting the static phase error at the
density of both sides is an upper bound. R1's thermal noise,
4kT R1 at the corner's temperature, drives vctrl through C1 as a current
source.

5.4.3 Loop shaping
~~~~~~~~~~~~~~~~~~

The sources are shaped by the open-loop gain L of section 5.2 (pump gain
near lock, R1, C1, the pump side of the vctrl node with C2, the VCO's
decoupling resistor and capacitance, Kvco of the chosen band, N = 32 and the
divider delay), as given in the following table.

=========================== ==========================================
Source                      Transfer to the output phase
=========================== ==========================================
VCO devices and coil loss   1 / (1 + L)
Pump current noise          N L / (1 + L) x 2 pi / Icp
R1                          the same, for 4kT R1 / abs(R1 + 1/(s C1))^2
=========================== ==========================================

5.4.4 Results
~~~~~~~~~~~~~

The figures of the ``noise`` bench at each corner are given in the
following table, from the sign-off run of commit 7b505e2 on a clean clone
(model from schematic runs with the bank's extracted view). A share is that
source's part of the jitter variance.

================================ ========= ========= =========
Figure                           tt        slow      fast
================================ ========= ========= =========
Band, vctrl (V)                  14, 0.643 10, 0.615 17, 0.536
Kvco (MHz/V)                     85.7      98.7      93.5
Bandwidth (MHz)                  2.12      2.23      2.50
Kicked run frequency (GHz)       4.0026    4.0033    4.0009
Fit residual (fs)                0.55      0.66      0.98
ISF of outp, rms                 0.393     0.356     0.456
ISF of outp, mean                0.116     0.081     0.138
ISF of the tail, rms             0.314     0.221     0.383
ISF of the tail, mean (kicks)    0.261     0.182     0.311
Tail mean, standard error        0.0060    0.0066    0.0113
Pushing over the kicks' mean     1.66      1.65      1.60
Shift of the outp mean with      0.0075    0.0071    -0.0037
5 crossings left out
Shift of the tail mean           0.0031    0.0054    0.0048
Linearity of outp, 30 fC over    1.014     0.996     1.010
15 fC
Linearity and symmetry of the    0.994     0.930     0.978
tail, 30 fC over 15 fC
Pump on time per cycle (%)       3.29      4.65      2.38
VCO free-running at 1 MHz        -108.6    -112.0    -105.9
(dBc/Hz)
Closed loop at 1 MHz (dBc/Hz)    -108.4    -106.4    -109.9
Share: pump (%)                  73.1      90.7      59.9
Share: pump bias (%)             0.02      0.21      0.00
Share: R1 (%)                    1.85      2.00      1.69
Share: VCO tail path (%)         21.0      4.5       33.6
Share: VCO pairs (%)             3.38      2.01      4.24
Share: coil loss (%)             0.43      0.39      0.39
Share: bank, varactor network,   0.20      0.21      0.18
prescaler and buffer inputs (%)
Random jitter, 10 kHz to         0.399     0.523     0.349
62.5 MHz (ps rms)
================================ ========= ========= =========

The pump is now the largest source at every corner. The tail gate's filter
(2 Mohm and 3.0 pF, section 3) keeps the mirror's input noise off the tail
above about 20 kHz, so the free-running phase noise at 1 MHz went from
-94.2, -97.2 and -93.1 dBc/Hz to -108.6, -112.0 and -105.9 dBc/Hz, and the
jitter from 0.954, 0.824 and 1.003 ps to 0.399, 0.523 and 0.349 ps (the
figures before are from the sign-off run of commit 9597ebb). In the tail
analysis of the tank noise deck at tt the mirror's input drops out of the
list, and the filter resistor (0.10 nA/rtHz at 1 MHz) and the tail device
(0.045 nA/rtHz) are left of the 0.71 nA/rtHz before (failure note 105).
Below the filter's pole the resistor's noise reaches the tail in full, so
the free-running spectrum rises faster than 1/f^3 there, and the 1/f^3
corner of the earlier tables no longer describes it. The loop's 2.1 to
2.5 MHz of bandwidth suppresses that part.

The pump's part of the variance is about the same as before in absolute
terms (0.248 ps squared at slow, against 0.252), and alone it would give
0.498 ps at slow, so the jitter there stays above 0.5 ps until the pump's
on time falls. The on time is set by the reset pulse (section 5.1), which
could not be shortened without losing the pump gain at ff devices. The
worst corner is slow, at 0.523 ps against the limit of 1.5 ps and the
stretch goal of 1.2 ps. The phase noise by source at typical is shown
below.

.. image:: plots/phase_noise.png

5.4.5 Tail path
~~~~~~~~~~~~~~~

The tail path is estimated twice at every corner, from the tail ISF and
from its currents into the held tank nodes, as compared in the following
table (the sign-off run of commit 7b505e2). Only the first enters the jitter figure.

==================================== ========= ========= =========
Tail path                            tt        slow      fast
==================================== ========= ========= =========
Free-running at 1 MHz, tail ISF      -109.4    -113.9    -106.3
with the pushing (dBc/Hz)
The same, tank nodes (dBc/Hz)        -110.2    -115.0    -109.1
Share, tail ISF (%)                  21.0      4.5       33.6
Share, tank nodes (%)                13.1      2.3       18.1
Jitter, tail ISF (ps rms)            0.399     0.523     0.349
Jitter, tank nodes (ps rms)          0.381     0.517     0.315
==================================== ========= ========= =========

The budget uses the tail ISF. The tail path's noise matters at low offsets,
where the 80 times mirror carries the gate filter's resistor noise, what
is left of the diode's and the bias block's noise below the filter's pole,
and the tail's own flicker into the core. A slow change of the tail current
changes the swing and the tank's common mode, which the varactors and the
pair's capacitances turn into frequency. That is the VCO's frequency
pushing by its tail current, and the tail ISF's mean measures the part of
it that settles between kicks in the running oscillator, with its sign and
with the tail capacitor in place. The held tank nodes cannot move, so the
tank-node estimate sees none of this path. It sees only the part of the
tail current that the pair passes on at each frozen phase, with a sign that
``.noise`` does not give, and it reads the white density at 4.0 GHz, where
the pole at the tail gate has removed the mirrored bias noise.

With the gate filter the two estimates of the tail path lie within 3 dB
of each other at 1 MHz, where they differed by 12 to 30 dB before, because
the mirrored white noise that only the tail ISF's mean takes is gone. The
tail ISF's mean has a standard error of 2 to 4 % of the mean at every
corner.

Part of the tail's response is slower than the 8 cycles between kicks, and
the drift fit takes it up, so the tail ISF's mean reads low. The bench
therefore measures the VCO's frequency pushing by its tail current as well.
Two copies of the kicked run's deck without kicks, at a maximum step of 5 ps
and side by side, start from the VCO core's node voltages at the end of the
kicked run and run for 47 ns, one with a steady 50 uA into the tail node
from 3 ns on and one without, which gives the drift to take off. The
frequency step is read 14 to 24 ns and 24 to 44 ns after the current starts,
and the larger of the two, turned into a mean sensitivity (2 pi times the
step over the current), replaces the tail ISF's mean wherever it is larger.
The rest of the tail ISF is kept. The pushing is measured only at dc, so
above the slow part's corner the budget overstates the tail path's noise.
The figures are given in the following table (the sign-off run of commit 7b505e2).

==================================== ========= ========= =========
Pushing by 50 uA into the tail       tt        slow      fast
==================================== ========= ========= =========
From the kicks' mean (kHz)           1329      1055      1488
Measured, 14 to 24 ns after (kHz)    2092      1625      2297
Measured, 24 to 44 ns after (kHz)    2208      1743      2379
Before the step (kHz)                0         0         0
Jitter with the pushing (ps rms)     0.399     0.523     0.349
==================================== ========= ========= =========

The kicks' mean holds 60 to 65 % of the pushing, and the frequency is still
moving 24 ns after the step, by 4 to 7 % more over the next 20 ns.

5.4.6 Not in the estimate
~~~~~~~~~~~~~~~~~~~~~~~~~

The following are left out of the figure or only bounded.

- The divider's and the PFD's edge noise. Both are switching circuits, and
  ``.noise`` at a static operating point shows nothing of their edge
  jitter. The reference's own noise and supply noise are outside the IP's
  devices.
- The noise that the output buffer and the spine driver add to the clk_out
  edges after the tank. Their inputs load the tank and are counted there.
- The sign between a device's two node currents, which ``.noise`` does not
  give. The larger of the two choices is taken, which is an upper bound for
  each device. The tail path does not need it.
- The roll-off over offset of the slow part of the tail's response
  (section 5.4.5). The pushing measured at dc stands in at every offset,
  which is an upper bound above its corner.
- The frequency noise of the varactor bias network at low offsets (the four
  10 kohm gate resistors and the decoupling resistor). A hand estimate from
  4kT of the gate resistors and Kvco gives about 0.03 ps outside the loop
  bandwidth.
- Response tails longer than the 8 cycles between kicks. Part of a slow
  recovery is taken up by the drift fit rather than by the step. In the
  kicked runs of the bench by hand, a kick's crossing error fell by about
  0.6 a cycle at typical, but by only about 0.75 at slow, where it was
  still 6 fs at the sixth crossing. The fit residual in the two-core sign-off run of commit 5af3846 is
  2.1 fs at slow. The rms of the outp ISF is well defined at every
  corner, and its mean is not. With one crossing fewer left out it moves
  by 0.009 of its 0.038 at typical and by 0.020 of its 0.013 at slow. The
  flicker of the pairs, the bank and the loads rests on that mean, and it
  is small at every corner. The standard error of the tail ISF's mean takes
  the residual as independent from crossing to crossing, so at slow, where
  the residual is mostly unsettled recovery, the real uncertainty is
  larger.

5.4.7 Bench cost
~~~~~~~~~~~~~~~~

The CPU time of the ``noise`` bench at each corner, from the resource use
of each ngspice run in the two-core sign-off run of commit 5af3846, is given in
the following table. Only the kicked transient runs at 2.5 ps, and every
other transient runs at 5 ps or coarser.

==================================== ======== ======== ========
Run                                  tt       slow     fast
==================================== ======== ======== ========
Preset sweep (s)                     64       59       66
Priming run and close-spaced         82       76       97
curves, 7 runs (s)
Pump, vctrl node, filter (s)         21       20       21
Chain run (s)                        37       34       39
Kicked transient (s)                 134      128      130
Device noise, 10 runs, and the       21       20       21
pump's noise run (s)
Pushing, 2 runs (s)                  90       95       110
All ngspice runs (s)                 449      433      486
==================================== ======== ======== ========

The bench took 22 to 26 minutes of one core a corner in the previous
sign-off run and takes 7.2 to 8.1 now. The kicked run went from T/200 to
T/100 with KLU, the device noise runs go to source stepping at once, and
the pushing runs start from the kicked run's final core voltages with the
step at 3 ns, so they take 47 ns where they took 64. The close-spaced runs
start from a priming run (section 12). The close-spaced runs at 0 V and at
the supply are not run, because no band's 4.0 GHz point is read from them.
The kicks are not spaced closer, because 8 cycles are already short of the
recovery at slow (section 5.4.6).

5.5 Window monitor
------------------

The window monitor ``vmon`` tells the control logic whether vctrl lies
above or below two thresholds inside the control window. The thresholds
are the lock window (section 6.2). Two StrongARM comparators decide at the
falling reference edge, half a cycle away from the pump's pulses, and hold
latches keep each decision until the next one. The upper comparator has an
NMOS input and the lower a PMOS input, for the common mode near each end of
the window at 1.14 V, and each has a resistor-loaded preamplifier ahead of
its latch (16 by 2 um pair, 3 uA, 200 kohm loads, a gain of about 6).

The thresholds come from an rppd ladder of 313 kohm that the reference
(section 5.6) feeds with 2.5 uA, so each tap is a ratio of rppd lengths
times a bandgap voltage and does not follow the supply. The taps stand at
0.785, 0.775, 0.380 and 0.370 V, and each comparator takes the upper or
lower tap of its pair by its held decision, which gives about 11 mV of
hysteresis. Every tap and vctrl reach the comparators through their own
rppd and 1 pF (200 kohm on the vctrl side), so the kick stays off vctrl.

The thresholds are placed by a budget of the 40 mV between each end of the
control window and the span that the inside region must cover (0.39 to
0.76 V, where the band nearest 4.0 GHz at the preset holds it with the
specification's least overlap). Each end holds the hysteresis, 3 sigma on
either threshold and the corners' spread. With the corner figures below
and the tt samples' sigma, the upper rising threshold plus 3 sigma reaches
0.7955 V at most (fast, 1.14 V) and the upper falling one less 3 sigma
0.7676 V at least (slow, 1.14 V), 4.5 and 7.6 mV inside the budget. The
lower falling threshold less 3 sigma is 0.3604 V at least and the lower
rising one plus 3 sigma 0.3831 V at most, 10.4 and 6.9 mV inside.

The sigma of 2.0 mV at the upper end holds the reference's 1.5 mV and the
comparator's own 0.5 to 0.9 mV, and at the lower end 1.4 mV. The control
logic's ``mon_en`` clears both hold latches and holds the outputs low while
the comparators keep deciding, so the first read after ``mon_en`` rises
compares the settled vctrl with the outer thresholds (section 6.1). The
comparators and preamplifiers run with the bias enable, because a
comparator stopped while cleared read its first decision 5 mV off a
running one (failure note 148). Held near its falling threshold, the lower
comparator keeps reading below while cleared for vctrl up to 7 mV above
that threshold, which lies inside its hysteresis and inside the model's
9 mV allowance (section 7).

The figures of the ``vmon`` bench at each corner, ``signoff sim`` on commit
172fab4, are given in the following table (schematic). A threshold is read
from the comparator's own filtered input over the cycle before its output
flips, with vctrl swept at 1 mV a cycle within 10 mV of each design
threshold. The clear run latches one comparator beyond its outer threshold,
moves vctrl a quarter of its hysteresis inside the inner threshold, holds
``mon_en`` low for 60 cycles and reads the output again.

================================ ============= ============= =============
Figure, 1.14 / 1.26 V            tt            slow          fast
================================ ============= ============= =============
Upper threshold, vctrl rising    0.7870 /      0.7849 /      0.7896 /
(V)                              0.7879        0.7860        0.7887
Upper threshold, vctrl falling   0.7764 /      0.7735 /      0.7784 /
(V)                              0.7763        0.7744        0.7773
Lower threshold, vctrl falling   0.3659 /      0.3653 /      0.3668 /
(V)                              0.3654        0.3646        0.3652
Lower threshold, vctrl rising    0.3777 /      0.3760 /      0.3789 /
(V)                              0.3781        0.3762        0.3783
Hysteresis, least (mV)           10.6 / 11.6   10.7 / 11.6   11.2 / 11.4
Kick on vctrl behind 10 Mohm,    0.028 /       0.021 /       0.039 /
peak to peak (mV)                0.036         0.027         0.048
Clear read inside                yes / yes     yes / yes     yes / yes
Power (uW)                       23.8 / 30.0   23.5 / 29.2   25.4 / 31.9
================================ ============= ============= =============

The thresholds move by at most 1.1 mV between 1.14 and 1.26 V. Over the
20 mismatch samples at tt (``signoff sim`` of the ``vmon`` bench with 20
samples, on the tree of commit edfd1cd with the same monitor and
reference) the upper falling threshold has a sigma of 1.98 and 1.81 mV at
1.14 and 1.26 V and the lower rising one 1.41 and 1.39 mV. The upper
falling threshold less 3 sigma is 0.7703 V and the lower rising one plus
3 sigma 0.3826 V, so the inside region covers 0.383 to 0.770 V with 3 sigma.
The rising upper threshold plus 3 sigma is 0.7931 V and the falling lower
one less 3 sigma 0.3625 V, and the least hysteresis of any sample is
10.4 mV. The same samples at slow, fast and ss cold run by ``make
vmon-samples`` outside the sign-off (section 9).

Before the preamplifiers the latch alone read a sigma of 9.5 mV at the
upper end (failure note 146), and a capacitor across the preamplifier's
outputs gave 54 mV of hysteresis (failure note 147).

5.6 Reference
-------------

The reference ``bandgap`` feeds the window monitor's threshold ladder with
a current whose product with the ladder is flat in temperature and supply.
It is a current-mode core of two branches of 10 uA from one PMOS mirror.
One branch holds a single pnpMPA with R2 to vss, the other R1 in series
with 80 pnpMPA units beside its own R2, and an NMOS-input amplifier holds
the two emitter nodes equal. Each branch then carries VEB/R2 plus
Vt ln 80/R1, and one mirror unit of 2.5 uA, a quarter of a branch, is the
output into the monitor's ladder of 313 kohm, whose top tap is iref. Every
resistor is rppd 1 um wide, as the ladder is, so the output voltage is a
ratio of rppd lengths times a sum of VEB and delta-VBE and the sheet spread
cancels. The output current itself moves from 2.24 uA at slow to 2.84 uA
at fast. R1 and R2 set 0.785 V at 27 C with equal ends at -40 and 125 C at
tt on the monitor's ladder, and each is four strings in parallel.

At -40 C the single emitter stands at 0.87 V, which leaves 0.27 V across
its mirror devices at 1.14 V (Vdsat 0.19 V) and 0.35 V across the output
device. With its inputs on the emitter nodes the amplifier's pair ran out
of drain-source voltage there (failure note 141), so it takes taps at 0.8
of each node on R2. The amplifier's load is short, so its mirror pole lies
clear of the loop's crossover, which is 515 kHz with 59 degrees of margin
at tt, 333 kHz and 67 degrees at slow, 748 kHz and 50 degrees at fast and
697 kHz and 51 degrees at ss cold (loop broken at the core's mirror gates,
AC by hand). A PMOS kick pulls the mirror gates down while the single
emitter is below about 0.4 V and is then held off with its gate at vdd
(failure note 142), and a small stacked NMOS kick takes the gates the rest
of the way at ss and -40 C. Below the BJTs' turn-on both branches are
plain resistors and the loop has no direction, so the delta-VBE side's R2
is 3 % short and the amplifier raises the current from every such state
(failure note 143). The amplifier's bias unit has 39 kohm in its source,
which removes a second operating state with the mirror gates near 0.3 V
(failure note 145). With en low the mirror gates sit at vdd and the
amplifier's tail at vss, so no branch and no ladder carries current.

The npn13G2 was given up for the pnpMPA because the kit's mismatch library
gives every npn13G2 instance a 10 % area sigma, about 2.6 mV of VBE, which
would need several hundred devices for the output's sigma budget (failure
note 140). The kit's pnpMPA has no mismatch model, so the samples below hold
the MOS and resistor terms only, and its model states a temperature range
(-40 to 125 C) but no VBE range. The emitters stand at 0.475 to 0.870 V
over the corners (0.630 and 0.475 V at slow, 0.870 and 0.779 V at fast),
and the npn13G2's stated range, 0.65 to 0.96 V, does not apply.

The figures of the ``bandgap`` bench, ``signoff sim`` at each corner on
commit 7e6691f, are given in the following table (schematic). Each
reference drives its own window monitor, with en and mon_en high and vctrl
at 0.575 V, each through 1 kohm, and each output loaded with 1.55 and
10 fF. The monitor is clocked at 125 MHz through 1 kohm with 80 ps edges
in the operating-point runs. Start-up is read to within 4 mV of the
output's mean over the run's last 0.5 us, from the middle of the en edge or
from the end of a supply ramp, with en tied to the supply through 1 kohm in
the ramps. In these runs the monitor was clocked from the start, or from
0.5 us after the end of the slow ramp, which stopped at fast at both
supplies with a timestep too small in the reference's pnpMPA 1.3 us after
the ramp's end (none). The bench now holds the monitor's clock in its
start-up runs (section 12 gives the sign-off run's figures).

================================ ============= ============= =============
Figure, 1.14 / 1.26 V            tt            slow          fast
================================ ============= ============= =============
Output (mV)                      784.85 /      782.35 /      787.32 /
                                 785.31        783.59        786.52
Line, 1.14 to 1.26 V (mV)        0.46          1.25          0.80
Sigma, 20 samples (mV)           1.58 / 1.58   1.56 / 1.57   1.60 / 1.60
Start-up from en (us)            6.14 / 5.96   7.28 / 7.15   4.92 / 4.66
Start-up, 10 ns ramp (us)        6.11 / 5.90   7.36 / 7.20   4.84 / 4.58
Start-up, 100 us ramp (us)       0 / 0         0 / 0         none / none
Power, output included (uW)      32.9 / 36.9   29.2 / 32.7   37.3 / 41.9
Branch current (uA)              10.0          8.9           11.2
================================ ============= ============= =============

The output lies between 782.35 and 787.32 mV at every corner and supply,
the line within 1.25 mV and the sigma within 1.60 mV, and the power is 29.2 to
41.9 uW. The start-ups from en and from the fast ramp take 4.66 to
7.36 us against a target of 2 us and are open items. The reference's own nodes settle within
about 1.5 us, and the rest is the monitor's ladder and tap filters, which
follow the reference's 2.5 uA current with a time constant of about 1.5 us.
Into a bare rppd ladder of 314 kohm the same reference started in 1.33 to
1.79 us over the corners and supplies (``signoff sim`` on commit ef9ccf1).
Meeting 2 us with the monitor needs a charge boost of iref that ends within
a few mV of its point, or less capacitance on the monitor's taps. The
sigma's terms, each read alone over 40 samples at tt and 1.2 V by hand on
the bare ladder (the same core with the other devices' mismatch off), are
given in the following table.

============================================ =============
Devices with mismatch                        Sigma (mV)
============================================ =============
Amplifier input pair, 48 by 10 um            1.02
Output mirror unit                           0.91
Amplifier load, 9.7 by 6 um                  0.76
Core mirror units                            0.60
Bare ladder                                  0.42
R2, lower four fifths                        0.27
R2, upper fifths (taps)                      0.25
Amplifier tail and its bias                  0.16
R1                                           0.12
All                                          1.73
============================================ =============

The amplifier's offset reaches the output through the delta-VBE gain, 2.7
with 80 units, and 1.25 times more through the taps. With a 32 by 10 um
pair, 5 uA branches on single resistor strings and a long amplifier load
the sigma was 2.58 to 2.94 mV and the start-up from en 2.15 to 2.90 us
(``signoff sim`` on commit 78a05ed, failure note 144).

The start-up runs hold the monitor's clock high, in precharge, because the
taps settle through the ladder and their filters alone. At tt they read
6.11 and 5.94 us from en at 1.14 and 1.26 V against 6.14 and 5.96 us with
the monitor clocked, and each corner's bench then takes about 45 s of CPU
against 818 to 873 s (``signoff sim`` at tt, slow and fast on the tree of
commit 7611bfb). The slow ramp then gives its figure at fast too. The
crossings are in section 9.

The control logic first reads the monitor 9.5 us after reset release. At
slow the start-up run's output at 10 us is 780.9 mV against 782.4 mV at the
operating point, so at the first read the thresholds may stand up to
1.5 mV low at the upper end and 0.7 mV low at the lower end. The first
narrows the inside region, and the second leaves the lower falling
threshold's 3 sigma end at 0.361 V at least, inside the window.

6. Control logic
================

The control logic ``sevtank_ctrl`` is synthesisable SystemVerilog clocked by
the reference, with a reference watchdog clocked by q3. Reset asserts
asynchronously and is released through a two-flop synchroniser. Each bit of
the Johnson state q[3:0] is sampled through its own two-stage synchroniser,
which is safe because one bit changes at a time. The sampled state gives the
feedback phase in eighths of a reference cycle, and the wrapped difference of
consecutive samples (-4 to +3) summed over M cycles is 8 M times the relative
frequency error. The logic enables the window monitor with ``mon_en``,
which is low during every settling wait and high once the wait has passed
and in lock. The monitor's outputs ``above`` and ``below`` settle after the
falling reference edge and are taken through two-stage synchronisers as
well. They count from the fifth cycle after ``mon_en`` rises, and each
comparator state counts only once it has held for consecutive reference
samples: four beyond a threshold clear lock, eight beyond a threshold step
the band, and eight inside allow lock. A count of reference cycles without
a q3 rise, restarted while the divider is held, marks the divider as
stalled at eight.

6.1 Start-up sequence
---------------------

The steps after reset release are given in the following table.

============================ ========= =======================================
Step                         Cycles    Outputs and action
============================ ========= =======================================
Bias and preset              64        bias_en, preset, div_rst, band 16
VCO amplitude                32        vco_en added; the override enable is
                                       taken here
Band search, 5 bits          5 x 72    divider freed; 8 cycles of settling,
                                       then a 64-cycle sum for each bit,
                                       most significant first
Band and neighbour check     2 x 264   the chosen band and its neighbour
                                       toward 4.0 GHz, 256-cycle sums; the
                                       smaller error is kept
Alignment                    8         divider held at 1111, then preset and
                                       div_rst released on one reference edge
Settling wait                200       loop closed, window monitor off
                                       (``mon_en`` low)
Monitor read                 13        ``mon_en`` high, states counted from
                                       the fifth cycle, eight equal samples
                                       decide
Confirmation                 0 to 4    with vctrl above the upper threshold
                             x 437     the band is stepped one code down,
                                       below the lower threshold one code up,
                                       and the loop settles (424 cycles,
                                       monitor off) and is read again
Run                          -         lock detector active, ``mon_en`` high
                                       outside the waits
============================ ========= =======================================

The preset wait is 64 cycles (0.51 us) because the bias must start before the
preset network can settle C1, and the settling itself takes up to 0.25 us at
the slow corner. The loop is released 992 cycles (7.94 us) after reset
release. A 64-cycle sum resolves the frequency to +-0.78 band step. A wrong
decision is possible only with 4.0 GHz within that distance of a boundary,
and it ends the search at the code next to the boundary, which the check of
the chosen band and its neighbour and the confirmation correct. A scan of
4.0 GHz over 241 positions from code 0.5 to 30.5 at two start phases ended
at the nearest band every time. search_fail is raised when the divider
stops during the search, when the kept band's error exceeds 0.6 of the step
measured between the two checked bands inside the bank, by the
confirmation, and after the last retry. With search_fail the loop is not
released, or is returned to the preset voltage.

The error at the preset voltage alone cannot tell whether a band reaches
4.0 GHz inside the window, because a band's tuning curve need not reach
equally far on both sides of its preset point. The confirmation settles this
in closed loop. After the wait it steps the band toward vctrl's side while
vctrl stays beyond a threshold, and it raises search_fail when vctrl asks
for the band it came from (both neighbours tried, neither holds 4.0 GHz
between the thresholds), when it asks for a code beyond the bank, or after
four steps. At an end of the bank with 4.0 GHz beyond the kept band's
preset point the loop is released, and the confirmation decides there as
well: the end band is kept when vctrl settles inside. The wait after
release, 200 cycles (1.6 us), covers the model's slowest settling to 10 ps
after release, 1.56 us at the slow corner. The wait after a band step, 424
cycles (3.39 us), covers the slowest settling after a step taken with vctrl
at a rail, 3.19 us.

The monitor is off during each wait, so the overshoot of the settling
latches neither comparator. When the wait has passed ``mon_en`` rises, and
the first decision compares vctrl with the outer thresholds (upper rising,
lower falling), after which the hysteresis acts. A band that holds 4.0 GHz
inside the outer thresholds is therefore kept even where vctrl settles
inside a comparator's hysteresis, and the outer thresholds are the lock
window from then on. The monitor's input lag (vmon_tau, about 0.3 us) runs
through the wait, since the input filters are passive. In the
least-overlap cases at 1.14 V, where the loop moves vctrl farthest from the
preset voltage, the monitor's input lies within 4.1 mV of its final value
at the read (least_hold_370 at +300 ps, logic bench cases of commit e570f5c
read by hand), less than the least hysteresis of 5 mV. A read taken before
the settling has ended errs to the side of the overshoot, and a step from
there lands inside, because the outer thresholds lie at least 0.39 V apart
and a band step of the least overlap moves vctrl by 0.34 to 0.36 V. The
read adds 13 cycles to each confirmation. A step clears the lock
detector's window history. The
confirmation runs after the first release, again after the reference
returns from a loss, and, with CTRL[4] set, after lock falls at a
threshold. When it starts from a band that held lock, that band is the way
back: the first step back to it is not counted as a reversal, so an upset
that has passed by the end of the step's wait returns the loop to its band.

Every step has a way out within a stated number of reference cycles,
whatever the reference and the divider do. They are given in the following
table.

============================ ==================================================
Step                         Way out
============================ ==================================================
Bias and preset, amplitude,  fixed length (64, 32 and 8 cycles)
alignment
Search and checks            A measuring window starts again after a
                             reference loss. The search, from the divider's
                             release to the loop's, is retried from the preset
                             when it has not ended after 2,048 cycles (16.4 us).
Run                          The sequence is retried from the preset after
                             eight lock windows (512 cycles) without a q3 rise.
Retries                      Two. The third attempt that does not end raises
                             search_fail, and lock clears the count.
search_fail                  Held until a restart (CTRL[0]) or reset.
============================ ==================================================

From reset release the loop is thus released, or search_fail raised, within
3 x (96 + 2,048) = 6,432 reference cycles (51.5 us) of running reference.
The run step is left only by these retries, since lock is its purpose: a
band that the loop cannot hold ends in search_fail through the confirmation,
and with the override or with CTRL[4] clear the loop stays unlocked with the
reason in STATUS.

6.2 Lock detector
-----------------

The window monitor's thresholds are the lock window. Lock rises only when
every condition below holds on one reference edge:

* the settling wait after release, after the last band step, after the
  reference's return or after a divider stall has passed,
* vctrl has been inside the thresholds (neither ``above`` nor ``below``)
  for eight reference samples,
* the sampled phase is within one eighth of the aligned state (q = 0111 or
  1111, the states on either side of q3's rise at the reference edge), and
* the unwrapped phase has moved at most one eighth over the last four
  64-cycle windows.

Once set, lock is cleared for one of three reasons, each with its sticky
bit in STATUS besides lock lost (bit 1). When two meet, the reference comes
first, then the phase, then the window:

* the window (bit 4): a comparator has held a decision beyond its threshold
  for four samples, 52 ns after that decision in the logic bench;
* the reference (bit 5): the watchdog of section 6.3;
* the phase (bit 6): the phase conditions fail, or the divider stalls. A
  stopped divider or q held at 1111 clears lock 88 to 96 ns after the stop
  (logic bench), before vctrl, which reaches a rail within nanoseconds, has
  crossed a threshold through the monitor's lag.

A band is never stepped with lock held, nor on a stalled divider, because a
stall starts the 424-cycle wait again. After lock falls at a threshold, the
band is kept while CTRL[4] is clear and lock returns once vctrl is back
inside; with CTRL[4] set the confirmation of section 6.1 runs again from the
band in use after the 200-cycle wait, with the monitor off and read afresh
at the wait's end, so an upset that passes within 1.6 us steps nothing,
and lock returns after the confirmation's wait. While CTRL[4] is clear the
monitor stays enabled after the fall, and lock returns once vctrl is back
inside the inner thresholds (upper falling, lower rising).

The thresholds come from a supply-independent reference, so they are the
same at every supply: the design targets are 0.785 and 0.775 V for the
upper comparator (vctrl rising and falling) and 0.365 and 0.375 V for the
lower one (falling and rising), and with three sigma of mismatch the rows
hold the lower falling threshold at 0.35 V or above and the upper rising
one at 0.80 V or below. Lock therefore never stays high with vctrl outside
the window for longer than the monitor's lag and a few samples: in the
logic bench the longest such time is 32 ns, in the reference drift of 1 %
in 10 us, where vctrl moves at 50 mV/us past the upper threshold. The
thresholds leave a guard band inside the window where lock falls although
the loop is locked: above 0.785 V or below 0.365 V with the targets, and at
worst above 0.77 V or below 0.38 V with every threshold at its 3 sigma row
limit. With the band kept after a move to the other temperature extreme,
vctrl lies 0.418 to 0.666 V (``vco`` bench, drift runs of the sign-off run
of commit 9597ebb, schematic with the extracted bank), inside those limits
at every corner, so lock holds after warming or cooling without a step.

The slowest slip that is still reported as lock is 977 ppm (2 eighths in
256 cycles) on and off, and every slip under 488 ppm is reported as lock
while the phase stays inside the window. A loop that tracks a 0.1 % reference
step holds lock, and a band held 0.15 % beyond its reach loses lock within
four windows.

6.3 Reference watchdog
----------------------

The lock pin is the registered lock gated by the watchdog's flag, so it
falls without a reference edge. A two-bit Gray count of reference edges is
sampled on the falling edge of q3, half a cycle away from the reference edge
in lock, through a two-stage synchroniser in the q3 domain. An extra
reference edge changes the count as well, so it is not taken for a missing
one. While the registered lock, taken into the q3 domain through two stages,
is set, the first falling q3 edge that finds no change raises a timeout;
while unlocked, when q3 may run up to 10 % faster than the reference, four
q3 cycles without a change do. The timeout sets the flag asynchronously and
clears the lock pin 24.1 to 24.4 ns after the last reference edge when the
reference stops low and 28.1 to 28.4 ns when it stops high (logic bench),
within four reference periods (32 ns). The flag is released on the
reference only after the timeout has been seen low through two stages, so
its release never meets a changing input. When the reference returns, the
registered lock is cleared, the sticky reference-lost bit (STATUS[5]) is
set, the confirmation is armed again and the 424-cycle wait starts, so lock
returns only after a new qualification: 3.56 us after a return at the same
frequency, and 10.46 to 10.67 us after a return 1 % off, two bands away
(logic bench).

The watchdog is held clear while the divider is held (div_rst) or stalled,
because it then has no clock and its samples go stale. The clear is a
register in the reference domain, so it acts while the reference runs even
with q3 frozen, and it is released through two q3 stages, after which three
samples are taken before one is judged. A gap while the divider is held
(bias and preset wait, amplitude wait, alignment from its second edge,
search_fail) is therefore not reported, and needs no reaction because
vctrl is held at the preset voltage then. While unlocked a gap shorter
than four to five q3 cycles (about 40 ns) is not reported either.

6.4 Register map
----------------

The register map is given in the following table. Read data is registered one
cycle after the address. Writes are taken from the third reference edge after
rst_n rises. The band override and its enable are taken at the end of the
amplitude wait, so a change takes effect at the next start (reset release,
restart or retry), and the enable reads back as written before then. With
the override there is no confirmation step, and lock still requires vctrl
inside the thresholds.

======= ========== ================================================ ======== =====
Address Name       Bits                                             Access   Reset
======= ========== ================================================ ======== =====
0       CTRL       0 restart (self-clearing), 1 band override       RW       0
                   enable (taken at the next start), 3:2 pump trim
                   (00 nominal), 4 band confirmed again after lock
                   falls at a threshold
1       BAND_OVR   4:0 band used when override is enabled           RW       16
2       STATUS     0 lock, 1 lock lost (sticky, write 1 to clear),  R, W1C   0
                   2 search_fail, 3 searching, 4 lock lost at a
                   threshold (sticky, W1C), 5 reference lost
                   while the divider ran (sticky, W1C), 6 lock
                   lost by the phase conditions or a stalled
                   divider (sticky, W1C), 7 sequence retried
                   (sticky, W1C)
3       BAND       4:0 band in use                                  R        16
4       FREQ_ERR   last measured sum, signed eighths, saturated     R        0
======= ========== ================================================ ======== =====

6.5 Logic bench
---------------

The ``logic`` bench closes the control logic around the real-number model in
Icarus. The cases whose outcome depends on lock qualification run three
times, with the logic's reference 300 ps behind the model's, aligned with it
and 300 ps ahead, so that the sampled Johnson state falls on either side of
q3's rise. The near misses run aligned only, because their phase slips
through every sampled state, and so do the reference drift without the band
step, the supply ramp, the step asked at band 31, the step landing beyond,
the override written during the search, the chattering reference and the
position scan, which end without lock or whose lock does not hinge on the
sampled state. Every table takes the monitor's target thresholds (0.785,
0.775, 0.365 and 0.375 V) at its own supply, except the position scan,
which takes every threshold at its inward 3 sigma row limit (upper rising
0.77, upper falling 0.76, lower rising 0.39 and lower falling 0.38 V). Each
case prints what it expects and what it saw. The classes of case are given
in the following table, with the lock time from reset release. The figures
of sections 6.1 to 6.5 are from the logic bench on commit e570f5c, 225 runs,
every one passed and none listed as a miss, with no unknown output in the
reset test. Its runs take 1.8 minutes of CPU one at a time, against 1.6
minutes for the 195 runs of commit daacfdb on the same machine, and the
bench itself, two runs at a time on a machine shared with other work, read
2.1 to 2.3 minutes of CPU and 1.1 to 1.2 minutes of wall time.

========================== ===================================== ==============
Case                       Expectation                           Lock (us)
========================== ===================================== ==============
4.0 GHz 0.05 step either   the band next to 4.0 GHz, no drop     10.01 (7.89
side of the boundaries of                                        once)
bits 4 to 0 (14 tables)
Unequal reach either side  lock in a band that holds 4.0 GHz     13.17
of the preset point (3     inside the thresholds, one
seeds at tt, slow and fast confirmation step
figures)
4.0 GHz at a band's edge,  as above                              10.01 to 13.17
in an overlap, a near miss
of the search
Least overlap at slow      as above, band 18 at 0.693 V after    13.17
(least_overlap)            band 17 below the lower threshold
Least overlap at slow,     band 18 at 0.710 V, no search_fail    10.01
band 17 at 0.374 V
(least_overlap_gap)
25 % overlap, band 18 kept band 18 without a band step           10.01
at 0.370, 0.380 and 0.700
V at 1.14 V and at 0.780 V
at 1.26 V (least_hold)
4.0 GHz at 8 positions     lock in a band that holds 4.0 GHz     10.01
over one band step, 25 %   inside the thresholds
overlap, 3 sigma
thresholds, 1.14 and
1.26 V (scan)
4.0 GHz in the end band's  as above, band 31 at 0.473 V and      7.89
reach (end_reach_high and  band 0 at 0.722 V
end_reach_low)
Near miss with the         vctrl at a rail, lock never           none
override, 100 and 250 ppm  asserted over one whole slip
at both ends               (100 and 50 us)
Reference stopped low for  lock pin low within 4 periods of the  back 3.56
0.1 and 20 us, high for    last edge, reference-lost set, lock   after the
2 us                       back after a new qualification        return
Reference stopped for 1 us lock in band 16 within 15 us of the   back 2.10 to
with its last edge 1       return, reference-lost set when the   7.55 after the
before, at or after the    divider ran through the gap, search   return
end of the neighbour check never longer than 2,048 cycles
(held low and high), or at
the end of bit 2
Reference stopped for      search_fail after two retries,        none
60 ns every 50 cycles from search never longer than 2,048        (search_fail
the search on              cycles                                after 6,352
                                                                 cycles)
Reference back 1 % fast or lock in a band that holds it, or      10.46 and
slow after 2 us            search_fail, within 23 us             10.67 after
                                                                 the return
Divider stopped or q held  lock pin low within 16 periods,       pin low after
at 1111 in lock, step on   STATUS 42, band kept, retried, then   88 to 96 ns,
                           search_fail within 10 us              search_fail
                                                                 after 5.46 to
                                                                 5.98 us
Divider stopped or q held  STATUS 42, band kept, lock back in    back 5.52 to
at 0000 for 2 us in lock,  the band within 15 us                 5.54 after the
step on                                                          stall began
VCO 0.6 % fast for 1 or    lock falls at the threshold           back 2.07 to
3 us, 60 ns on ``above``,  (STATUS 12), lock back in band 16,    2.09 (no step)
90 ns on ``below``, in     no search_fail                        and 9.10 (3
lock, step on                                                    us: 17 and
                                                                 back)
One extra reference pulse  reference-lost bit clear, lock back   back 2.06
in lock, step on           in the band
Override enable written    lock after the search (STATUS 01),    13.17
during the search          override band after a restart
                           without a search
Slow drift past a          lock falls within 8 periods of the    falls 52 ns
threshold (to 0.795 V in   decision, window bit set; step off:   after the
band 16), band step off    band kept, lock back when the drift   decision
and on                     returns; step on: band 15, lock again
Reference drift of 1 % in  lock never held outside the window;   step on: band
10 us, step off and on;    lock low at the end with the step     14 at the end
supply ramp 1.26 to        off and in the ramp, search_fail at
1.14 V; step asked at      band 31; band 17 after the step in
band 31; step landing      lock, inside the thresholds
beyond (least overlap)
6 ns pulse on ``above`` in band 16 and lock held, STATUS 01      held
lock, step on
0.1 % reference step, a    lock held or regained as stated;      10.01
reset in the search and    trim codes in lock
in lock, trims
End of the bank (4.0 GHz   search_fail, no lock                  none
1.5 steps beyond), stopped
VCO or divider, override
out of reach
========================== ===================================== ==============

The least_hold cases put 4.0 GHz where band 18, the band the search keeps,
holds it near a threshold, with neighbours that overlap by 25.1 % of a step
(failure note 134). At 0.370 V vctrl settles inside the lower comparator's
hysteresis after an undershoot, and at 0.780 V at 1.26 V inside the upper
one's. With the monitor enabled through the wait, as before ``mon_en``, the
first of them steps to band 19 at every skew (failure note 132). The
position scan moves 4.0 GHz over one band step about band 18's preset
point, so the kept band's vctrl covers the preset voltage's own range at
each supply: 0.405 to 0.697 V at 1.14 V and 0.459 to 0.763 V at 1.26 V,
inside the 3 sigma thresholds, without a step, and locking 10.01 us after
reset release at both supplies. At 1.26 V the top of that range lies between
the upper comparator's 3 sigma thresholds (0.76 and 0.77 V), where the
fresh read keeps the band.

In the supply ramp the monitor's thresholds hold still, and the oscillator
is pushed with the supply by an assumed 5 % per volt, a test figure chosen
to carry vctrl beyond the window, not a measured one: band 17 locks at
0.676 V at 1.26 V, and vctrl leaves the window as the supply falls. In the
step landing beyond, 4.0 GHz drifts in lock until band 18 needs 0.795 V,
lock falls at the upper threshold, and the step lands in band 17 at
0.470 V, inside, since the thresholds lie farther apart than one band step
(failure note 135). A gap that ends on the last two edges of a measuring
window is seen only after that window has ended, so its sum is off by at
most one sample's four eighths, which the checks and the confirmation
correct. least_overlap_gap and end_reach_low, listed misses until commit
daacfdb (failure notes 99 and 100), now pass at every skew.

The two planted faults of the logic are aimed at the ``logic_faults``
bench, seven fixed runs of the cases above, and its row logic_faults
(failures at most 0): edge_8_dn and edge_17_up aligned, unequal_slow_2 at
+300 ps, unequal_tt_3 at -300 ps, end_low, end_high and step_at_end
aligned. On commit e570f5c the bench passes all seven runs. With the phase
difference taken as unsigned five runs fail (both edge runs, both unequal
runs and end_low, each ending in band 28), and with the monitor's outputs
swapped five fail (both unequal runs, end_low, end_high and step_at_end,
which step away from 4.0 GHz or never raise search_fail).

The scans of ``make logic-scans`` run outside sign-off, and their table is
kept beside this datasheet. The reference gap's last edge is put 4 edges
before to 4 after the end of the neighbour check, whose end enters the
alignment step (1 us held low, 1 us held high and 50 ns held low), and 1
edge before, at and 1 after the end of each of the six earlier search
windows, at the three skews; an extra reference pulse is put at eight
positions in the low half period, a 2 us hold of q at 0000 is started at
eight points of one cycle, and 4.0 GHz is put at 32 positions over one band
step about band 18's preset point at 1.14 and 1.26 V, with the thresholds
at their 3 sigma limits, by moving the first table of the bench's position
scan. On commit e570f5c all 215 runs pass (1.1 minutes of CPU). Every gap
locks in band 16, 2.08 to 8.70 us after the return, with the longest search
905 cycles, or up to 1,165 where a window starts again. Over the 32
positions at 1.14 V the loop locks without a step in band 18 at 0.400 to
0.704 V and in band 19 at 0.732 V at the last position, and at the first
position in band 18 at 0.718 V after a step from band 17, 13.17 us after
reset release; at 1.26 V it locks without a step in band 18 at 0.443 to
0.769 V and in band 17 at 0.431 V at the first position, 10.01 us after
reset release.

6.6 Routed logic
----------------

The logic is placed and routed by the kit's stock OpenROAD flow with
sg13g2_stdcell (``make flow``, and the ``flow`` bench of the sign-off
configuration). The flow repairs and times the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) library corners together, with a 5 % derate on every delay
(late paths 1.05, early paths 0.95) and 0.1 ns of clock uncertainty. The
constraints are given in the following table.

=============================== ==============================================
Constraint                      Value
=============================== ==============================================
ref_clk                         8.0 ns (125 MHz)
q3                              7.4 ns, the highest band at the fast corner
                                (4.304 GHz / 32) with margin
ref_clk and q3                  asynchronous groups, every crossing through a
                                synchroniser
rst_n, register bus, q[2:0]     input delay 1.6 ns after the reference edge
above, below                    input delay 1.0 ns after the falling
                                reference edge
Outputs                         output delay 1.6 ns, 20 fF load
Inputs                          driven by sg13g2_buf_2
=============================== ==============================================

The flow's own synthesis, which maps for the reference period, gives
2,642 cells and 35,563 um2, where ``make synth-logic``, mapped without a
clock target, gives 1,723 cells and 26,443 um2 (commit e64dcd0). The clock
tree keeps clusters of 8 sinks at most, the fanout limit of the library,
and takes 55 clock buffers and 28 dummy loads. Timing repair adds 39
buffers on the ports, 225 for fanout while the cells are placed, 9 for
setup after the clock tree, 21 for hold, which is repaired to 50 ps beyond
zero with the derate and uncertainty, and 62 for setup after global
routing. The routed figures are given in the following table (``python3
flow/run.py`` on the RTL of commit bc97cfd, with ``mon_en``, one core, 577 s
of wall time).

=============================== ==============================================
Figure                          Value
=============================== ==============================================
Setup slack, worse corner       0.47 ns (slow), q_sync[2] to step[1]
Hold slack, worse corner        0.07 ns (fast), timeout_pipe[1] to
                                ref_missing, and fill[0] to itself in the q3
                                domain
Routing violations              0
Cells, fill left out            2,781
Cell area                       39,010 um2, 44 % of the core
Block outline                   333.2 by 333.2 um (111,012 um2), power ring
                                included
=============================== ==============================================

Before the monitor enable and its read the routed logic read 0.70 and
0.05 ns, 2,630 cells, 37,511 um2 and a block of 108,208 um2 (commit
30c7a3d, two cores). Before the watchdog, the stall count and the retries
of sections 6.1 to 6.3 it read 0.66 and 0.06 ns, 2,438 cells, 33,902 um2 and a
block of 98,082 um2 (commit 9597ebb), and before the thresholds became the
lock window 0.26 and 0.05 ns, 2,499 cells, 32,383 um2 and a block of
94,544 um2 (commit 9fa314e).

The flow writes the q3 tree's buffer nets with escaped names that its own
parasitics reader does not match (warning STA-1650), so the final timing
leaves out the wire parasitics of those nets. Every q3 path keeps over
5.8 ns of setup slack.
The watchdog's clear is released through two q3 stages, and its removal
and recovery against q3 are not timed, because the two clocks are
asynchronous groups. The flow's LVS step is left out because it fails as
installed.

7. Real-number model
====================

The model is a set of real-number SystemVerilog blocks in ``model/`` around
the unchanged control logic, simulated in Icarus. It takes every parameter
from block runs of the same corner, written to a parameter file by the
``blocks`` and ``loop`` benches.

The oscillator and the divide-by-32 are one phase accumulator. The frequency
of code k is linear in the tuning-node voltage between the points of a grid
(0 V, 0.35 to 0.80 V every 50 mV, vdd) and clamped at the values measured at
0 V and vdd. The bands near 4.0 GHz take their close-spaced curves. Every
other band takes the nearest measured curve, scaled by its frequency ratio
to that band in the preset-voltage sweep. Both frequencies of a ratio come
from one sweep, so the offset between that sweep's tail filter state and the
curves' (section 4.3) cancels. The codes within two of the bands that reach
4.0 GHz, where the loop can be released or stepped, are swept at 0.35 and
0.80 V as well, scaled there by their ratio to the nearest measured band in
the same sweep, and their scale is linear in vctrl between the three points
and held beyond them. A band that reaches less far on one side of its preset
point than its neighbour therefore does so in the model too. The Johnson
state q[3:0] follows the phase, with the divider delay t_div after each
divider clock, and div_rst holds it at 1111, so the first q3 rise comes
t_release after release.

The PFD is three-state with a reset pulse of width t_reset, held in reset by
preset. The pump sources i_up and sinks i_dn, the currents measured near
lock (charge per cycle per unit offset of the ``pfdcp`` deck), scaled by the
trim code, and stops at 0 V and vdd where it loses its compliance. The
filter and the vctrl node are three nodes, vctrl (c_node, the pump side),
czero (C1, through R1) and the VCO's tuning node (c_dec, through r_dec), so

    C dx/dt = -G x + s,

with s the pump current into vctrl. Between events s is constant, and the
state moves exactly by the network's modes (C^-1/2 G C^-1/2 diagonalised
once for each preset state). During preset vctrl and czero are pulled to
v_preset through r_preset, the preset network's resistance that gives the
measured settling time.

The window monitor is two comparators sampled on the falling reference
edge. Each sees vctrl through a first-order lag of vmon_tau, the slower of
the two input time constants that the monitor's deck reads from an AC run
at the corner (327, 398 and 265 ns at tt, slow and fast, section 5.5;
200 kohm into the filter's 1 pF and the gate's 0.5 pF), and has two thresholds, so that ``above`` rises
at vmon_high and falls at vmon_high_fall, and ``below`` rises at vmon_low
and falls at vmon_low_rise. The ``blocks`` and ``loop`` benches run the
monitor's deck at their corner and supply and move every threshold inward
by a stated allowance of 9 mV, which the ``vmon`` bench holds the mismatch
samples to (rows vmon_allowance_high and vmon_allowance_low, a sigma of at
most 3 mV), so the model's inside region is the narrowest one the monitor
gives.

The thresholds are absolute, the same at every supply, once the reference
is up. The reference is taken to start as a step at the rise of
``bias_en`` and to reach the comparators through the taps' own filters,
with the input's lag, so every threshold rises as 1 - exp(-t / vmon_tau)
from the enable, and is within 0.1 % of its value after seven time
constants (2.6 us at most), long before the logic first enables the
monitor, 9.5 us after reset release.
The model's ``mon_en`` acts as the monitor's enable does: while it is low
both outputs are low and both hold latches sit in the inside state, and the
first decision after it rises takes the outer thresholds (vmon_high rising,
vmon_low falling). The input lag runs whatever ``mon_en`` does, because the
input filters are passive. The model's known-answer tests hold vctrl at
fixed voltages at 1.14 and 1.26 V and read the enable, the hysteresis and
the fresh read at each threshold, and the reference's start.

Assertions count an adjacent band pair overlapping by less than 25 % of its
step, and vctrl leaving 0.35 to 0.80 V while lock is asserted; the model
also keeps the longest time that lock stays asserted with vctrl outside. The
``blocks`` bench prints the sum of the counts over its 32 lock runs as
model_assertions.

The linear loop for the bandwidth and phase-margin rows uses the same
parameters:

    L(s) = (i_cp / 2 pi) Z(s) H(s) (2 pi Kvco / s) / N exp(-s tau),

where Z is the impedance of the vctrl node, H(s) = 1 / (1 + s r_dec c_dec),
tau = t_div + T_ref / 2, and Kvco is the local slope at the 4.0 GHz point of
each band that reaches it. The bandwidth is the open-loop unity-gain
frequency.

The model's parameters for the chosen band at each corner are given in the
following table, from the ``blocks`` bench of the sign-off run of commit
fce7d82 (schematic block runs with the bank's extracted view). The
monitor's rows are from the ``blocks`` bench of the sign-off run of commit
7611bfb, the deck's thresholds at the corner's supply moved inward by the
9 mV allowance.

======================================= ========= ========= =========
Parameter                               tt        slow      fast
======================================= ========= ========= =========
Band                                    14        10        17
i_up, i_dn: pump gain near lock (uA)    259.6     212.8     320.8
t_reset: PFD reset pulse (ps)           261       367       190
r1 (kohm), c1 (pF)                      20.62,    23.13,    18.39,
                                        21.02     23.12     18.92
c_node: C2, pump and monitor at 3 MHz   0.611     0.641     0.599
(pF)
r_dec (kohm), c_dec (pF)                1.58,     1.76,     1.43,
                                        0.526     0.531     0.674
t_div: divider delay (ps)               508       674       391
t_release: release to first q3 (ns)     7.59      8.24      7.50
v_preset (V)                            0.574     0.544     0.604
vmon_high, vmon_high_fall (V)           0.7789,   0.7759,   0.7797,
                                        0.7673    0.7645    0.7683
vmon_low, vmon_low_rise (V)             0.3752,   0.3743,   0.3742,
                                        0.3869    0.3850    0.3873
======================================= ========= ========= =========

8. Results against the specification
====================================

The rows of the specification and the project's own rows are given in the
following table, with the worst figure over the corners of the sign-off run
named in section 12. Every figure is from the schematic with the bank's
extracted view unless the row says model, and the bank's own rows are from
its configuration on the extracted layout alone.

================================== ================= ============ =========================
Row                                Limit             Worst        Status
================================== ================= ============ =========================
lock_tt, lock (settling run)       10 ps             0.679 ps     met
                                                     (fast)
lock_window (settling run)         0.35 to 0.80 V    0.516 to     met
                                                     0.632 V
lock_count, lock_sign              0, +1             0, +1        met
model_agreement                    20 %              8.36 %       met
                                                     (slow)
power (tt)                         36 mW             10.54 mW     met (stretch 24 mW met)
cover_low, cover_high (extracted   3.90, 4.10 GHz    3.789,       met
bank)                                                4.236 GHz
band_overlap (extracted bank)      25 %              84.7 %       met
bandwidth_low, bandwidth_high      1.5 to 3.0 MHz    2.25 to      met (model)
                                                     2.53 MHz
phase_margin                       50 deg            55.2 deg     met (model)
lock_time                          15 us             9.45 us      met (model)
jitter                             1.5 ps rms        0.515 ps     met (model, estimate;
                                                                  stretch 1.2 ps met)
reference_spur                     -42 dBc           -88.5 dBc    met (kept band's vctrl)
static_phase_error                 40 ps             8.06 ps      met (fb with the
                                                                  reference's edges)
static_phase_error_mismatch        40 ps             25.65 ps     met (fb with the
                                                                  reference's edges)
logic_bench, logic_reset           0, 0              0, 0         met (no listed miss)
logic_faults (fault bench)         0                 0            met
flow_setup, flow_hold (routed)     0 ns              0.47, 0.07   met
                                                     ns
flow_route (routed)                0 violations      0            met
bank_step (bank alone, extracted)  50 %              1.01 %       met
bank_area (bank alone)             10000 um2         8968 um2     met (stretch)
pump_gain (P1)                     0.9               0.932        met
probe_offset (P2)                  2 MHz             0.47 MHz     met
lock_drift (P3)                    20 ps             12.81 ps     met
preset_settle (P5)                 250 ns            150 ns       met
decoupling_pole (P6)               50                56.6         met
kickback_ripple (P6)               2 mV              1.55 mV      met
band_width (extracted bank)        1.6 steps         1.85         met
vco_swing (extracted bank)         0.5 V             0.734 V      met
drift_window (extracted bank)      0 mV              37.6 mV      met
preset_hold                        10 mV             0.16 mV      met
divide_ratio                       32 +- 0.01        31.997 to    met
                                                     32.000
output_duty                        45 to 55 %        49.6 to      met
                                                     50.4 %
output_swing                       90 %              100 %        met
vmon_high (1.14, 1.26 V)           0.80 V            0.790 V      met
vmon_low (1.14, 1.26 V)            0.35 V            0.365 V      met
vmon_high_mismatch, mean + 3       0.80 V            0.793 V      met
sigma of 20 samples
vmon_low_mismatch, mean - 3        0.35 V            0.362 V      met
sigma of 20 samples
vmon_high_fall, vmon_low_rise      0.76, 0.39 V      0.773,       met
                                                     0.379 V
vmon_high_fall_mismatch,           0.76, 0.39 V      0.770,       met
vmon_low_rise_mismatch                               0.383 V
vmon_allowance_high, _low (sigma)  3 mV              1.98,        met
                                                     1.41 mV
vmon_hysteresis, every corner      5 mV              10.60 mV     met
and supply
vmon_hysteresis_mismatch, every    5 mV              10.40 mV     met
sample
vmon_clear                         read inside       inside       met
vmon_kick                          1 mV              0.048 mV     met
vmon_power                         50 uW             31.9 uW      met
bandgap_low, bandgap_high          775 to 795 mV     782.4 to     met
                                                     787.3 mV
bandgap_line                       2 mV              1.25 mV      met
bandgap_mismatch (sigma)           2.5 mV            1.58 mV      met (MOS and resistors)
bandgap_start_en, _fast            2 us              7.25,        missed (pending)
                                                     7.32 us
bandgap_start_slow                 2 us              0 us         met
bandgap_power                      150 uW            41.9 uW      met
================================== ================= ============ =========================

Every row comes from the sign-off run named in section 12.

The four faults of the sign-off configuration were run by the same sign-off
run, each on a patched copy: the pump's down-side reference with twice its
fingers, which the servo follows and which halves the pump current near
lock, and must fail bandwidth_low; the dummy-branch buffer fed from the
preset divider, which must fail static_phase_error; the wrapped phase
difference taken as unsigned, and the window monitor's two outputs swapped
at the logic's input, which must each fail the logic's fault bench
(logic_faults, seven fixed runs of the logic bench's cases, section 6.5).
Each was caught: with the pump current halved bandwidth_low read 1.21 to
1.24 MHz at the three corners; with the dummy buffer and its clamps fed
from the preset divider static_phase_error read 143.5 to 216.0 ps at all
nine corner and vctrl points; the unsigned phase difference and the swapped
monitor outputs each failed 5 of the 7 runs. The faults took 1228 s of the
run's wall time on four cores.

The bank's configuration has a fault of its own, a patch to the layout
script that leaves one unit of bit 4 with its switch and pull-down gates
unconnected, and whose build remakes the GDS from the patched script. LVS
caught it (71 nets in the layout against 70 in the schematic).

9. Corner crossings
===================

Each block's shortest bench, and the ``blocks`` bench with its linear loop,
are run once outside the sign-off at the crossings that the specification's
ranges allow, by ``make crossings``. The crossings are listed in the
following table.

============ ======== ======== ======= ==================
Name         Devices  Supply   Temp    Passives
============ ======== ======== ======= ==================
ss_cold      ss       1.14 V   -40 C   typical
ss_cold_wcs  ss       1.14 V   -40 C   wcs
ff_hot_low   ff       1.14 V   125 C   typical
ff_wcs       ff       1.26 V   -40 C   wcs (against fast)
ss_bcs       ss       1.14 V   125 C   bcs (against slow)
============ ======== ======== ======= ==================

The results are given in the following table, from ``make crossings`` run
once on commit b6036d2 with three jobs on six cores (schematic, with the
bank's extracted view in the VCO sweeps). The monitor and spur decks of the
next commit, which give the monitor's outputs their synchronisers' D pins,
were in the tree for the spur runs that started after it. The figures are
read as the sign-off corners' rows read them, under the conditions of
sections 5.1 and 5.2 (fb with the reference's edges, the spur at the kept
band's vctrl). Bandwidth and phase margin come from the linear loop of
every band that reaches 4.0 GHz, built from the crossing's own VCO curves,
pump gain, filter and vctrl node runs, as in the ``blocks`` bench.

================================ ========= ========= ========== ========= =========
Figure                           ss_cold   ss_cold   ff_hot_low ff_wcs    ss_bcs
                                           _wcs
================================ ========= ========= ========== ========= =========
Coverage, low end (GHz)          3.733     3.619     3.686      3.582     3.856
Coverage, high end (GHz)         4.336     4.244     4.261      4.145     4.439
Least overlap (%)                85.7      87.0      111.3      108.7     98.5
Least band width (steps)         1.86      1.88      2.12       2.15      2.00
Least swing, all codes (V)       0.832     0.740     0.854      0.874     0.884
Bias i_cp (uA)                   22.5      19.9      27.5       23.4      27.7
Static phase error at 0.35 V,    5.6,      5.1,      9.35,      2.9,      8.2,
gain over Icp (ps, ratio)        0.990     0.982     0.928      0.922     0.976
Static phase error at 0.80 V,    3.8,      6.2,      10.9,      1.2,      6.6,
gain over Icp (ps, ratio)        1.014     0.969     0.954      0.968     0.979
Preset settling (ns)             141       158.5     119        139       101
Preset hold (mV)                 0.17      0.44      0.02       0.07      0.02
R1 (kohm), C1 (pF)               20.4, 21  22.5, 23  21.0, 21   22.5, 23  18.9, 19
Bandwidth (MHz), range           2.27      2.18 to   2.38 to    2.02 to   2.05 to
                                           2.29      2.76       2.49      2.36
Phase margin (deg), least        57.6      54.6      53.9       56.0      56.3
Decoupling pole over bandwidth   74.1      54.0      56.9       57.1      75.4
Reference spur (dBc)             -91.57    -88.17    -75.16     -89.19    -91.55
Lock time, model (us)            9.28      9.58      9.16       9.30      9.02
Prescaler q3 duty (%)            49.2      49.2      49.6       49.6      49.2
Output buffer duty (%)           49.7      49.5      50.1       50.2      49.4
================================ ========= ========= ========== ========= =========

Every code sustains oscillation at every crossing, with at least 0.74 V of
swing, and every run gave its figures. No crossing's nominal static phase
error is above 20 ps, so the 20 mismatch samples of ``make
crossings-samples`` are not required at any crossing. Mismatch samples run
by hand on commit 5c4966e (``pfdcp`` deck, fb with the reference's edges,
8 samples at ss_cold and 0.80 V and at ss_cold_wcs and 0.35 V) read a worst static phase error of 36.7 and
34.9 ps, under the 40 ps of the row and over the budget of 20 ps.

The preset's pass gates are sized at ss devices, 1.14 V and -40 C, where
their NMOS halves sat near threshold and the preset was still settling in
the old hold window (section 5.1), so the hold at ss_cold_wcs is 0.44 mV
against 12.75 mV on commit 67ff12b. The wider gates leak from C1 in lock,
which raises the static phase error at ff_hot_low to 9.35 and 10.9 ps from
3.7 and 2.0 ps and the reference spur there to -75.2 dBc from -93.5 dBc,
both far inside their rows. The ``blocks`` bench now runs through at
ss_cold with typical passives: the VCO's settled curve at vctrl 0 V, which
stopped at ngspice's first time step, is run once more with a 20 fs first
step (section 4.3).

The window monitor and the reference were run at the crossings after the
rest, by ``scripts/crossings.py --decks vmon bandgap`` (the two blocks'
entries alone) on the tree of commit 1aff251, whose circuits and decks are
those of 7611bfb. Their figures are given in the following table.

================================ ========= ========= ========== ========= =========
Figure                           ss_cold   ss_cold   ff_hot_low ff_wcs    ss_bcs
                                           _wcs
================================ ========= ========= ========== ========= =========
Reference output (mV)            785.3     783.4     787.4      783.1     784.0
Reference line (mV)              0.71      0.65      0.88       0.64      1.46
Reference start-up from en (us)  5.86      6.83      6.34       6.51      5.41
Reference start-up, fast ramp    5.83      6.81      6.34       6.49      5.37
(us)
Upper threshold, rising (V)      0.7879    0.7860    0.7891     0.7858    0.7869
Upper threshold, falling (V)     0.7762    0.7742    0.7803     0.7743    0.7755
Lower threshold, falling (V)     0.3670    0.3664    0.3637     0.3636    0.3654
Lower threshold, rising (V)      0.3797    0.3783    0.3758     0.3760    0.3768
Hysteresis, least (mV)           11.6      11.8      8.9        11.5      11.3
Clear read inside                yes       yes       yes        yes       yes
================================ ========= ========= ========== ========= =========

Every run gave its figures. The start-ups miss the aim of 2 us as at the
sign-off corners (section 5.6), and the slow ramp leaves the output within
4 mV at its end at every crossing.

The window monitor's 20 mismatch samples run at slow, fast and ss cold, each
at both supply ends, by ``make vmon-samples`` on commit 172fab4 (126 runs,
48.5 minutes of one core, three at a time). Their 3 sigma ends are given in
the following table (V).

============================ ======= ======= ======= ======= ======= =======
Threshold                    slow    slow    fast    fast    ss cold ss cold
                             1.14 V  1.26 V  1.14 V  1.26 V  1.14 V  1.26 V
============================ ======= ======= ======= ======= ======= =======
Upper rising, mean + 3 sig   0.7910  0.7921  0.7957  0.7947  0.7937  0.7931
Upper falling, mean - 3 sig  0.7674  0.7688  0.7731  0.7720  0.7710  0.7701
Lower falling, mean - 3 sig  0.3615  0.3614  0.3634  0.3625  0.3643  0.3632
Lower rising, mean + 3 sig   0.3810  0.3810  0.3837  0.3833  0.3838  0.3826
Largest sigma (mV)           2.09    1.99    2.01    1.98    1.87    1.89
Least hysteresis (mV)        10.48   10.67   10.21   10.49   10.77   11.38
============================ ======= ======= ======= ======= ======= =======

No threshold leaves 0.35 to 0.80 V, and no inner threshold reaches into
0.39 to 0.76 V. The closest are the upper rising threshold at fast and
1.14 V (0.7957 V, 4.3 mV inside) and the lower rising one at ss cold and
1.14 V (0.3838 V, 6.2 mV inside the 0.39 V that the inside region must
reach). Every sigma is within the model's allowance of 3 mV.

10. Changes from the original design
====================================

The design carries a published wide-range synthesizer to SG13G2. The changes
are listed in the following table, each with the run that backs it. The
figures are from the release run (section 12).

.. list-table::
   :header-rows: 1

   * - Original
     - sevtank
     - Reason and run
   * - VCO range 1 to 4 GHz
     - Bands cover 3.90 to 4.10 GHz at every corner with a 5-bit bank
     - The corners move the tank by about +-4 %, which uses most of the
       bank. ``vco`` bench, coverage rows: 3.710 to 4.285, 3.615 to 4.237
       and 3.791 to 4.304 GHz at tt, slow and fast. The low end moves by
       176 MHz between slow and fast, and 3.90 to 4.10 GHz stays inside
       at each.
   * - Selectable prescaler (divide by 4, 16 or 32) and programmable counter
     - Fixed divide-by-32: two CML dividers and a TSPC Johnson counter
     - The core clock has one frequency. ``blocks`` bench, chain run
       (divide_ratio rows): 31.9998, 31.9968 and 32.000 at tt, slow and
       fast on the VCO's own swing.
   * - Varactors tied to the tank
     - Varactors AC-coupled through MIM capacitors, gates biased at a
       reference plus a replica Vgs, on a decoupled tuning node
     - With the gates at the tank's common mode the C-V step falls below
       the control window, and the channels' kickback reached the pump.
       ``vco`` bench, band_width row (least 2.09, 1.83 and 2.38 steps at
       tt, slow and fast); ``loop`` bench, kickback_ripple row (1.37, 0.93
       and 1.57 mV).
   * - Cross-coupled pairs DC-coupled
     - NMOS pair capacitor-coupled from the tank and biased from a pair
       replica
     - At ss devices, 1.14 V and -40 C the stacked Vgs and Vsg left the
       tail in deep triode and the top codes stopped. ``vco`` bench,
       vco_swing row; ``make crossings``.
   * - Pump current set by mirrors alone
     - Up cells matched to the down cells at vctrl by a replica servo
     - The up cells leave saturation at the top of the window at 1.14 V.
       ``pfdcp`` bench, static_phase_error rows; ``make crossings``.
   * - Inputs on the falling edges
     - PFD on the rising edges, matched inverter pairs on both inputs
     - An unmatched input path costs 75 ps of static phase error.
       ``pfdcp`` bench, static_phase_error row (fb with the reference's
       edges): 4.5, 7.7 and 2.7 ps at worst over 0.35 to 0.80 V at tt,
       slow and fast, and 19.98 ps over 20 mismatch samples at tt.
   * - Band selection by an external counter
     - Binary band search on the sampled Johnson phase, with a check of the
       chosen band and its neighbour, confirmed in closed loop by a window
       monitor on vctrl
     - No fast counter is needed in the reference domain, and the error at
       the preset voltage cannot tell whether a band reaches 4.0 GHz inside
       the window. The monitor's thresholds are the lock window, and
       the confirmation reruns after a reference loss. Logic bench,
       lock_time row (model) and ``vmon`` bench.
   * - Fractional-N option
     - Not built
     - Later work on the same oscillator. A fractional divider needs no
       change to the VCO, the bank or the band search, which the runs above
       characterise, but it needs a modulator and a pump linear around
       zero phase error (section 5.1 gives its gain near lock).

11. Area
========

The bank is the only drawn block. Its area is the bounding box of its layout,
as its sign-off configuration reports it. Every other analog block is
estimated from its device area (MOS W times L, MIM and resistor bodies) times
a layout factor for each kind of device, and the coil from an assumed
footprint. The estimates leave out the wiring between blocks, and the same
factors give 7,882 um2 for the bank against the 8,968 um2 drawn, so they run
about 12 % low. The control logic takes 22,833 um2 of standard cells in
the synthesis of ``make synth-logic`` at the typical corner, and 39,010 um2
of 2,781 cells once routed in the sign-off run of commit 7611bfb, with the
clock tree and the hold buffers of section 6.6, in a block of 111,012 um2.
The reference is the largest new item at 78,435 um2 estimated, most of it
the rppd of its four parallel resistor strings, 1 um wide for the ratio to
the monitor's ladder, which is also why its sigma is low. The area table
is given below (``scripts/area.py`` with that run's flow reports, generated
from the circuits, the bank's GDS and the flow's reports).

.. include:: area_table.rst

12. Runs and CPU times
======================

The figures of section 8 come from the sign-off run of this step:
``.ci/run`` on a clean clone of commit 7611bfb with an empty HOME, pinned
to four of the machine's cores (``taskset -c 4-7``). The bank's
configuration ended SIGNOFF PASS. The main configuration ended SIGNOFF
OPEN, with 60 of 62 spec items met in 4158 s and the two items that fail,
the reference's start-ups from en and from the fast ramp, on the pending
list, and it caught its four faults in 1228 s. The whole ``.ci/run`` took
91.5 minutes of wall time and 223.0 minutes of CPU (221.1 user and 1.9
system, ``/usr/bin/time`` around it). That is over the budget of 180
minutes of one core, and since a two-core run needs at least 111.5 minutes
for that CPU, over the 110 minutes of wall time on two cores as well; the
two-core run was not repeated for this step. The CPU time of each bench is
given in the following table, in minutes of one core (``cpu_bench_s`` for
the command benches). The deck benches' figures are the sums of their runs'
wall times, with about two runs sharing each core, so they read high.

================================ ========== ========== ==========
Bench                            tt         slow       fast
================================ ========== ========== ==========
``loop``                         19.8       18.9       21.1
``noise``                        10.5       9.4        11.0
``blocks``                       8.1        7.6        7.8
``vco``                          9.4        7.4        7.4
pump_mirror_half fault           7.9        7.3        7.5
================================ ========== ========== ==========

Over all corners the deck benches' runs took, as wall time summed,
``pfdcp`` 27.7 minutes (69 runs), ``pfdcp_gain`` 8.0 (9 runs), ``vmon``
35.7 (58 runs) and ``bandgap`` 4.3 (58 runs). The ``logic`` bench took 1.7
and the ``flow`` 10.7 minutes of wall time. The ``loop`` bench at fast is
over the 20 minutes of one core a corner, which the pending list states.
The whole-PLL runs now carry the reference and the monitor's
preamplifiers, the monitor's deck has its clear run and 1 mV sweep steps,
and the logic bench has its new cases.

The earlier runs are described below, with the figures of the sections
that name them.

The sign-off run of the review repairs was ``.ci/run`` on a clean clone of commit fce7d82 with an empty HOME, pinned
to two of the machine's cores (``taskset -c 6,7``), while ``make
crossings`` held the six other cores for its first 25 minutes. No bench keeps or takes a
cached run, so every CPU figure is a cold run's. Both configurations ended
SIGNOFF PASS. The main configuration passed 47 of 47 spec items in 5296 s
and caught its four faults in 1465 s. The whole ``.ci/run`` took 113.6
minutes of wall time (ci time 6817 s) and 204.1 minutes of CPU (202.1 user
and 2.0 system, bash ``times`` of its children), which is over the budget
of 180 minutes of one core and the 110 minutes of wall time on two cores,
so the budget stays in the pending list. Every command bench stays under
20 minutes of one core a corner. The CPU time of each bench is given in the
following table, in minutes of one core (``cpu_bench_s`` for the command
benches, the sum of the runs' wall times for the deck benches, whose runs
took one core each, and the sum of the flow's steps).

============================ ============ ============ ============
Bench                        tt           slow         fast
============================ ============ ============ ============
``loop``                     18.2         17.1         18.2
``noise``                    11.5         10.3         13.6
``blocks``                   7.2          6.6          7.5
``vco``                      8.3          6.1          6.4
``pfdcp`` (69 runs)          17.3 over all runs
``pfdcp_gain`` (9 runs)      5.8 over all runs
``vmon`` (52 runs)           9.3 over all runs
``logic``, ``logic_faults``  1.3 and 0.03 of wall time, two runs at a time
``flow``                     12.2 (677 s of wall time on two cores)
pump_mirror_half fault       8.3          7.5          8.5
(``blocks`` again)
============================ ============ ============ ============

The same benches run alone on a quiet machine at tt read less: ``loop``
15.3, ``noise`` 9.9 and ``blocks`` 7.4 minutes (``signoff sim`` on commit
3210595), and 24 % less for the whole-PLL runs, so the two-core run's
CPU figures carry 10 to 25 % of sharing. The structure of the check was
changed for this run, and no row, corner, sample count, fault or
transistor block was given up.

* The ``loop`` and ``noise`` benches find the band that the search keeps
  from one preset sweep and measure that code alone, from one priming run
  and one settled run of the code at each voltage of its curve, in place
  of the close-spaced curves of every band near 4.0 GHz. The ``loop``
  bench starts its whole-PLL runs from the same priming run, takes the
  divider's delays from its own transistor runs in place of the chain run,
  and runs its settling run for 80 cycles (wander 0.53 to 0.68 ps over the
  last 8, against 0.35 ps at 120 cycles). The ``noise`` bench leaves the
  divider's 0.5 ns out of its loop shaping.
* The ``blocks`` bench reads the codes near 4.0 GHz at the window's ends
  from the wider settled runs of its close-spaced curves, in place of two
  plain-start sweeps.
* The ``vco`` bench's band table runs the window's two ends, and the band
  step is the mean of their steps (within 1.3 % of the step at 0.575 V at
  tt).
* The PFD and pump deck is split, so the 60 mismatch samples run four
  cycles (section 5.1), and the logic's faults run a fault bench of seven
  cases (section 6.5).
* The synchronisers that only load the Johnson bits and the monitor's
  outputs are their D pins in the whole-PLL runs, the monitor's deck and
  the spur deck. They took a quarter of each whole-PLL run and three fifths
  of each monitor run.

The earlier runs are described below, with the figures of the sections that
name them. The CPU figures of the runs of commits 67ff12b and 7b505e2 were
read with a run cache in place, which booked a cached run as no CPU.


The figures of the tail filter, the pump's clamps and the monitor's samples
(sections 3, 5.1, 5.4, 5.5, 9 and 10) come from the sign-off run of that
step: ``.ci/run`` on a clean clone of commit 7b505e2 with an empty HOME, on
six of the machine's cores (``taskset -c 2-7``). Both configurations ended SIGNOFF PASS. The main configuration passed 46 of
46 spec items in 2788 s and caught its four faults in 1132 s
(pump_mirror_half: bandwidth_low 1.05 to 1.19 MHz; dummy_buffer:
static_phase_error 147.2 to 224.1 ps; phase_unsigned and vmon_swapped: 88
and 48 logic failures). The whole ``.ci/run`` took 68.9 minutes of wall
time (ci time 4133 s) and 205.2 minutes of CPU, with two stopped runs still
on the same cores for its first 30 minutes. Its command benches took, in
minutes of one core at tt / slow / fast: ``vco`` 10.2 / 8.1 / 9.0,
``blocks`` 4.4 / 4.1 / 4.5, ``noise`` 5.8 / 5.4 / 6.3, ``loop`` 18.8 / 18.0
/ 19.5; ``pfdcp`` 32.4 and ``vmon`` 16.4 of wall time over their runs, and
``flow`` 9.2. The two-core run,
``.ci/run`` on a clean clone of commit 67ff12b pinned to cores 0 and 1,
took 112.4 minutes of wall time and 206.9 minutes of CPU while other runs
held the remaining cores. That commit opened the tail filter's bypass with
fast edges, and its lock drift of 52.7 ps at fast failed the lock_drift row
(failure note 114), while the other 45 spec items passed and the four
faults were caught. Its command benches took, in minutes of one core at
tt / slow / fast: ``vco`` 10.5 / 7.8 / 8.7, ``blocks`` 3.1 / 2.6 / 3.0,
``noise`` 5.9 / 5.5 / 6.2, ``loop`` 20.6 / 19.8 / 23.5; ``pfdcp`` 31.7
and ``vmon`` 13.0 of wall time summed over their 69 and 52 runs, and
``flow`` 7.8. The ``loop`` bench starts first at every corner and runs the
VCO, chain, pump and node decks that the later benches take from the run
cache, so its figure holds them. The check is over its budget of 180
minutes of one core, and the ``loop`` bench over 20 minutes a corner at tt
and fast, which stand in the pending list.

The figures that the thresholds as lock window changed (sections 5.5, 6, 7,
8 and 11) come from the sign-off run of that step: ``.ci/run`` on a clean
clone of commit 9597ebb with an empty HOME, on six of the machine's cores
(``taskset -c 2-7``), while a two-core run of the same commit held the
other two. Both configurations ended SIGNOFF PASS. The main configuration
passed 46 of 46 spec items in 1890 s and caught its four faults in 1014 s,
and every row that the logic and the taps do not reach read the same figure
as the release run below. The whole ``.ci/run`` took 49.7 minutes of wall
time (ci time 2978 s) and 214.6 minutes of CPU. Its command benches took,
in minutes of one core at tt / slow / fast: ``vco`` 9.0 / 7.3 / 8.0,
``blocks`` 7.3 / 6.9 / 7.5, ``noise`` 8.8 / 8.6 / 9.0, ``loop`` 18.8 /
18.2 / 19.7; ``pfdcp`` 31.0 and ``vmon`` 17.5 of wall time summed over
their 69 and 52 runs, and ``flow`` 9.9 (the sum of its steps). The logic
bench takes 2.8 minutes of CPU by hand (2.2 before its new cases) and runs
three times, once with each logic fault. The
two-core run of the same commit, pinned to cores 0 and 1 (``taskset -c
0,1``) and overlapping the six-core run for its first 50 minutes, ended
SIGNOFF PASS on both configurations with the same figures; its spec check
took 5098 s and its faults 1324 s, and the whole ``.ci/run`` 108.6 minutes
of wall time (ci time 6515 s) and 202.5 minutes of CPU. Its command benches
took ``vco`` 8.5 / 6.5 / 7.1, ``blocks`` 6.5 / 6.3 / 6.6, ``noise`` 7.7 /
7.6 / 7.8, ``loop`` 18.4 / 17.3 / 17.8, ``pfdcp`` 27.9 and ``vmon`` 13.2
of wall time over their runs, and ``flow`` 7.6. The check stays over the
budget of 180 minutes of one core, and inside its 110 minutes of wall time
pinned to two cores in this run.

The earlier runs are described below, with the figures of the sections
that name them.

The figures of this datasheet come from the sign-off run, ``.ci/run`` on a
clean clone of commit 659db06 with an empty HOME, on the machine's eight
cores, which runs ``signoff run`` on ``signoff/bank.toml`` and then
``signoff/sevtank.toml`` at the tt, slow and fast corners with 20 mismatch
samples for the static phase error and the window monitor, and the faults
of both configurations. Where a section names another run, its figures come
from that run. The sign-off run's tables are
``build/signoff/bank/spec/table.md`` and
``build/signoff/sevtank/spec/table.md``. The bank's configuration ended
SIGNOFF PASS. The main configuration ended SIGNOFF OPEN. Its spec check passed
43 of 46 items in 1198 s of wall time, and the three that failed were the
flow rows, whose bench did not exist yet. Its four faults were caught, in
646 s. The whole ``.ci/run`` took 31.8 minutes of wall time (ci time
1907 s), and its processes 187.0 minutes of CPU (bash ``times`` of its
children, which also holds the tests, the synthesis and the layout).

The release run is ``signoff run --release`` on both configurations of a
clean clone of commit 3b4acd1, which adds the ``flow`` bench, after
``make unit synth-logic layout``, with an empty HOME, on five of the
machine's eight cores. Both configurations ended SIGNOFF PASS, and neither
printed an open item. The main configuration passed 46 of 46 spec items in
1406 s and caught its four faults in 712 s, and every row read the same
figure as in the sign-off run. The whole run took 36.6 minutes of wall time
and 207.8 minutes of CPU. The items of the pending list are the project's
own and outside the sign-off's checks, so the release run does not list
them.

The commits after the release run add the window monitor's wire estimates
(failure note 98), whose figures in section 5.5 are from ``signoff sim`` of
the ``vmon`` bench at each corner, and change the documents. The two-core
run, ``.ci/run`` on a clean clone of commit cff9afc with an empty HOME,
pinned to two cores, read the same window monitor figures, moved no other
row by more than its last printed digit, and ended SIGNOFF PASS on both
configurations. Its spec check took 5793 s and its faults 1278 s. The
whole ``.ci/run`` took 119.3 minutes of wall time (ci time 7160 s) and
223.7 minutes of CPU, and its ``flow`` bench 469 s of wall time on two
cores. The two-core sign-off run of commit
5af3846, which earlier sections name for figures that the monitor did not
change, took 79.2 minutes of wall time pinned to two cores and 146.3
minutes of CPU.

The whole check is budgeted at 180 minutes of one core on two cores, the
machine kind's nominal size, with no command bench above 20 minutes of one
core a corner, and at 110 minutes of wall time pinned to two cores. At
187.0 minutes the sign-off run was over that budget, which stands in the
pending list with the cuts made so far. The ``flow`` bench adds 8 to 11
minutes (the sum of its steps' CPU times, 7.9 in the two-core run and 10.9
in the release run, of which detailed routing takes about half). The
two-core run took 223.7 minutes of CPU and 119.3 of wall time, and its
``loop`` bench 20.4, 19.8 and 22.9 minutes a corner, above the 20 at tt
and fast. Pinned to two cores, every command bench read 3 to 29 % more CPU
a corner than in the eight-core sign-off run. The same run before those cuts
(commit 0485dd4) took 193.8 minutes. CPU times on this machine move by
up to 7 % from run to run with nothing else running: the unchanged ``vco``
bench read 486 s at tt in the one run and 520 s in the other. The CPU time
of each command bench a corner, its Python, Icarus and ngspice runs
together (cpu_bench_s), before (the two-core run of commit 5af3846) and
after (this run), is given in the following table, in minutes of one core.

============= ====================== ======================
Bench         Before, tt / slow /    After, tt / slow /
              fast                   fast
============= ====================== ======================
``vco``       8.0 / 6.1 / 6.7        8.7 / 6.9 / 7.6
``blocks``    5.1 / 4.9 / 5.2        7.0 / 6.6 / 6.6
``noise``     7.4 / 7.2 / 7.5        7.8 / 7.5 / 7.8
``loop``      13.7 / 13.1 / 14.2     17.2 / 16.6 / 17.8
``pfdcp``     26.3 of wall time, 69  28.2 of wall time, 69
              runs (20 to 28 s each) runs (20 to 36 s each)
``vmon``      none                   12.5 of wall time, 52
                                     runs (14 to 18 s a sweep,
                                     3 s a kick run)
``logic``     0.2                    2.1 (by hand at tt)
``flow``      none                   10.9 in the release run,
                                     one run of 270 s of wall
                                     time
============= ====================== ======================

The same figures of the two-core run of commit cff9afc are ``vco`` 10.2 /
7.9 / 9.5, ``blocks`` 8.3 / 6.8 / 6.9, ``noise`` 8.2 / 8.2 / 8.7,
``loop`` 20.4 / 19.8 / 22.9, ``pfdcp`` 30.5 of wall time over its 69
runs, ``vmon`` 14.7 over its 52 runs and ``flow`` 7.9.

The ``blocks`` bench gained the monitor's deck (15 s), the sweeps of the
codes next to 4.0 GHz at the window's ends (33 s) and the monitor in its
spur and node decks. The ``loop`` bench's transistor runs carry the
monitor and its two synchroniser loads, 155 transistors (87 and 68)
beside the PLL's, which costs 2 to 2.5 minutes a corner at a 5 ps step; its settling
run does not (by hand at tt, the settling deck took 207 s of CPU with the
monitor and 128 s without).
The logic bench runs 46 lock cases at three skews, 16 other cases at zero
skew and the reset test (35 lock cases and 11 others before the cases of
section 6.5's new rows), in 2.8 minutes of CPU by hand against 2.2 before.
The
cuts made for the budget were the window-end sweeps of the codes next to
4.0 GHz only (123 s a corner before), the settling run without the
monitor, the near-miss cases at zero skew over one beat period (they
slip through every sampled state, and took 125 s of 227 s before), the
monitor's kick in runs of its own so that the mismatch samples skip it,
and 150 ps steps in its sweeps (100 ps before; by hand at tt, slow and
fast the thresholds moved by under 0.1 mV).

The ``loop`` bench now runs its ngspice processes one at a time on two
cores, and its lead is 16 ns in place of 8 (section 5.3). The ``pfdcp``
deck prints no CPU time, so its runs are given as the sum of their wall
times, which ran one on each core. Its runs take about 3 s more with the
pump's servo.

The cuts that brought the check onto two cores are given in the following
table, run by run at tt, with its simulated time and maximum step. The CPU
times before come from ``signoff sim`` of each bench at tt on commit
271e27e, run four benches at a time on this machine, and those after from
the two-core run of commit 84c6808. CPU times on this machine move by up to a factor of two with what runs
beside them, so the table compares what was simulated as much as the
seconds.

=========================== ============================ ====== ============================ ======
Run (bench)                 Before                       CPU, s After                        CPU, s
=========================== ============================ ====== ============================ ======
Band table (vco)            3 x 101 ns, 5 ps             483    the same, with KLU           464
Drift (vco)                 16 x 8 ns, 5 ps              306    3 priming runs of 28 ns, 18  238
                                                                settled runs of 6 ns
Preset sweep (blocks)       69 ns, 5 ps                  107    the same, with KLU           62
Close-spaced curves         8 x 30 ns, 5 ps              428    priming run of 28 ns, 8      97
(blocks)                                                        settled runs of 9 ns
Chain (blocks)              46 ns, 5 ps                  93     38.5 ns, 5 ps, KLU           36
Pump preset (blocks)        260 ns, 50 ps, five pumps    136    260 ns, 500 ps, fixture      13
                                                                pumps in an operating point
PFD and pump, two runs      2 x 70 ns, 20 ps             160    2 x 66 ns, 500 ps, trtol 3,  34
(blocks)                                                        KLU, static pump in an
                                                                operating point
Kicked run (noise)          79.5 ns, 1.25 ps             488    79.5 ns, 2.5 ps, KLU         134
Device noise, 11 runs       .noise at 10 bias points     113    the same, straight to        20
(noise)                                                         source stepping
Pushing (noise)             2 x 64 ns, 5 ps              189    2 x 47 ns, 5 ps, from the    90
                                                                kicked run's end
Whole PLL (loop)            probes 40 and 49.5 ns, two   1604   probes 8 and 17.5 ns, plain  614
                            runs of 145 ns, 5 ps                run 81 ns and stepped run
                                                                64 ns continued from
                                                                snapshots, 5 ps
Settling run (loop)         220 cycles, 20 ps            643    120 cycles, 100 ps, trtol 1  210
=========================== ============================ ====== ============================ ======

Each cut was checked against the old figure at tt, and the figures that
moved are named in sections 4.2, 5.3 and 5.4 and in the failure notes. The
largest cut is the settled start. A plain start leaves the VCO's frequency
creeping for 20 to 30 ns, so every VCO and whole-PLL run carried a lead of
24 to 40 ns. Each bench now primes once at its band with a 26 ns run and
starts its other runs from the core's node voltages and the tank's common
mode at the end of it, which holds the frequency within 0.05 MHz at tt and
0.15 MHz at slow from 3 ns on. The transistor runs of the loop continue the
second probe from ngspice snapshots, so the lead is simulated once. Ten
reference cycles replace twelve. KLU, tried on every transient deck, is
used where it read the same waveforms and ran faster. No row, corner,
sample count, fault or transistor block was given up.

Outside the sign-off, ``make crossings`` ran once on commit 5af3846
(section 9).

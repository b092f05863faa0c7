Design failures
===============

Each entry gives the failing case, its cause and the fix. Figures come from schematic runs at the corner
named, except where the extracted core is named.

Multiplier and loads
--------------------

Mixing gain of a degenerated quad (hand analysis, checked at tt)
   A quad with 0.1 V across each emitter resistor gives about 13.7 dB less mixing gain than the
   first sizing assumed. The mixing gain of a degenerated pair goes as 2 VT / (2 VT + I R)^2, not
   1 / (VT + I R), because the resistor's share does not scale with the tail current. The quad
   emitter resistors were set near VT / Iq (24 ohm at 1 mA), which gives the least offset for a
   given gain, and each quad device became sixteen separate units.

Quad Vce 1.55 V at 3.6 V and -20 C (headroom, tt)
   The quad's emitters follow the template's trough while 160 ohm loads held the collectors high.
   Loads became 250 ohm.

Pair Vce 1.54 V at 3.6 V and 85 C (headroom, tt)
   With a -15 dBm echo coincident with the template, the quad's common emitters swing about 0.3 V,
   three times the first estimate. Quad bases were set 0.85 V below vcc and the pair-base slope was
   restored to 0.8 (see below).

Power-down and power-up
-----------------------

Pair Vce 2.06 V with en low (second review, fast)
   vbrf floated with the bias off while vblo rose to vcc, which put 2.07 to 2.16 V on the pair and
   reverse-biased QB by 1.68 V. With en low the bias block now pulls vbrf and vblo to vcc.

Quad Vce 1.55 V at the falling en edge (headroom, fast, 3.6 V, -20 C)
   A fast tail kill left the quad's emitters a Vbe under the old vblo while the collectors went to
   vcc. The tail now decays on its own mirror diode while the pull-ups raise the bases.

vcc_good hysteresis never switched (trips, tt)
   The first pull-down at the comparison node sank several microamps, so the comparator acted as a
   resistor. A long-channel pull-down in weak inversion replaced it.

Calib stopped 105 ns after enable on a pair HBT (calib, tt, and its swapped-code copy)
   With the bases pulled to vcc during power-down, vbrf takes some 350 ns to fall after enable,
   because the pair-base reference waits for the flat current. The tail came on within 20 ns, so
   the pair ran saturated when a template pulse arrived, and the HBT's self-heating model stalled.
   The tail gate's resistor grew from 1 to 10 kohm (about 70 ns), which let one tt run through but
   not a copy that differed only in the order of two code lines, so the stall depends on the
   solver's path. The calib bench now starts the template 400 ns after enable, once vbrf is down.
   make ramp stopped the same way (doc/ramp.rst).

Quad Vce 1.55 V at the rising en edge (headroom, tt, 3.6 V, -20 C)
   The slower tail left vblo at its operating level while the loads still carried no current, so
   the quad's emitters sat a Vbe under vblo with the collectors at vcc. vblo's sink now takes its
   gate through about 40 kohm, so vblo falls with the tail (1.30 V at that edge). A 200 ns tail with a
   120 kohm vblo gate resistor was tried and gave 1.85 V on the pair, because vbrf then fell ahead
   of vblo, and 3.96 % tail error in the startup bench.

Whole-channel runs took 37 minutes a corner (calib, tt)
   The SAR grew from 58 to 102 cells with the deglitch, the recalibration request and a
   synchronous restart, and its transistors took three quarters of every Newton iteration. The
   restart became a one-cycle reset through the released flag, which brought the SAR to 76 cells.

Bias
----

Vbe / R cell latched in saturation at tt and fast
   Its start-up detector watched the collector node, which is low in the stuck state too, so the
   kick never released. The detector now watches a mirrored copy of the cell's current.

Vbe / R cell oscillating after start-up (startup, tt)
   The loop had a gain of Vbe / VT times gm Z at the collector node, so its 1 pF pole would have
   needed about 70 pF. The collector now drives a follower that holds the base, which leaves one
   slow node with a gain of gm / C.

Vbe / R collector at 1.67 V when cold (headroom, tt)
   An sg13_hv follower added its threshold to Vbe. The follower became sg13_lv under an sg13_hv
   cascode, and the transistor eight fingers wide, which gives 1.25 V when cold.

vcc_good did not trip at the slow corner
   A quarter of 3.0 V on an sg13_hv gate is below its cold threshold. The divider now gives a third.

vcc_good trip spread 75 mV sigma (trips, tt, 20 samples)
   Sampling the groups one at a time gave 34 mV from the HBTs and 41 mV from the MOS devices. The
   kit spreads each HBT instance's area by 10 % whatever its size, and the single QV1 finger gave
   2.6 mV of Vbe error, which the bandgap's gain of about 13 carries to vcc. The current copies were
   2 um2 devices. Each side is now sixteen instances (Nx=1 against Nx=8) and the copies are 64 to
   128 um2 in strong inversion, which gives 24 mV sigma.

vcc_good rising at 2.72 V after the change to Nx=8 instances (trips, tt)
   One Nx=8 instance has less than eight times a finger's saturation current, so Delta Vbe fell.
   The shorter emitter resistor between the sides (9.2 instead of 10.8 kohm) restored 2.88 V.

vcc_good rising at 2.46 V (trips, fast)
   The first long copies (4 um by 16 um) needed 2.2 V of Vsg at 85 C, which saturated the HBTs.
   They became 16 um by 8 um, which needs about 1.2 V.

vcc_good high at 1.75 V for 0.4 us on a fast vcc ramp (trips, slow)
   With the comparison still starved, the larger copies coupled good_hv up to about 0.45 vcc, past
   the inverter's threshold. 30 fF from good_hv to ground holds it near 0.2 vcc. A 0.1 pF capacitor
   did the same but delayed the falling trip by 130 mV on the bench's 0.18 V/us ramp.

Runs stopped on bias HBTs near zero current (calib at fast, make ramp, trips samples)
   The kit's HBT model carries a thermal node, and ngspice's step fell to 1e-20 s on a vcc_good
   comparison HBT at 1.46 us of calib at fast, in the vddd-first ramp near 1.2 V of vcc, and on QB
   in a trips mismatch sample with vcc still off. Every bias HBT runs at 0.1 mA or less, where
   self-heating stays under 1 K, so each now has selft=0. The core's HBTs keep their self-heating.

Flat current rising 8% over temperature (bias scratch runs, tt)
   The PTAT share was too large. It was set from the two measured slopes.

Tail off for 1 us after enable (startup, tt)
   vbrf was fed by 30 uA, which had to charge the 12 pF of the RF port, and the flat-current diode
   drove 13 pF of long mirror gates. The vbrf diode now runs at 0.1 mA and the mirrors use L 1 um.

Pair emitter slope 0.54 instead of 0.8 (bias scratch runs, tt)
   The offset sink's output resistance was only three times the 3.2 kohm divider. The sink got its
   own diode at gm/ID 8 and L 2 um, and the divider ratio was raised to 0.895 to land the slope
   on 0.8.

Tail at 3.3 mA instead of 4 mA (tt)
   The tail runs 0.26 V lower in Vds than its diode at L 0.5 um, so the ratio is 34.7, not 40. The
   PMOS leg was widened.

Op-amp and lowpass
------------------

Lowpass corner at 3.65 MHz with the real op-amp (tt)
   The Miller capacitor of 1.5 pF left too little op-amp bandwidth. It became 0.6 pF, and the two
   ground capacitors of each half were trimmed.

Phase margin 45 degrees with a 160 um input pair (tt)
   Drain capacitance at the folding nodes. The pair became 75 um with a 2.1 kohm nulling resistor.

Gain margin 9.6 dB at slow
   Nulling resistor too large (2.9 kohm). It became 2.1 kohm.

Supply rejection 29 to 32 dB at 50 MHz
   The loop gain is near 1 at 50 MHz and the PMOS devices couple to their rail. The op-amp runs
   from a 300 ohm and 22 pF filtered rail.

Comparator and DAC
------------------

Limiter clamp above vddd (1.36 V at tt)
   The replica's source sat on vddd and a gate-only load gives no DC clamp. The replica source moved
   to 0.75 vddd on a divider, with a mirrored bleed on each output.

Threshold moved 0.5 mV with unequal source impedances (tt)
   StrongARM kickback of about 200 mV recovered at different rates. A preamplifier now sits in front
   of the latch.

Latch offset reaching the input (tt)
   Kickback onto the preamplifier outputs cut its gain to 3.4. 150 fF hold capacitors raised it to
   8.7.

First calibration ran on a DAC still ramping up (calib, tt)
   The calib bench printed out - ref near -2 mV at every decision, whatever the code. Eight reference
   units fed 45 pF of 8 um x 16 um unit gates from 10 uA, which took 3.7 us to charge after enable.
   Units became 2 um x 16 um, with 32 reference units on 39 uA, so the gates charge in 0.3 us.

Comparator threshold sigma 0.62 mV over 20 seeds (offset, tt)
   Preamplifier pair of 192 um2 a side plus the latch pair's share through a gain of 8.7. The pair
   became 384 um2 a side.

DAC worst DNL 0.082 LSB over four seeds (tt)
   Units of 6 um x 12 um mismatched too much. They became 8 um x 16 um.

SAR logic
---------

Yosys reported undriven outputs
   The kit cells were read without port directions. read_liberty -lib now runs first.

A 2.5 us transistor run took 9 minutes
   A 0.1 ns maximum step. The calib bench uses a 5 ns maximum step, and its template source is a
   repeating PWL, so the simulator still stops on every pulse.

Model and logic bench
---------------------

Noise deck wrote no spectrum (model, tt)
   wrdata ran in the noise2 plot, which holds only the integrated totals, so noise.txt was never
   written and the model stopped. The deck now selects noise1 before writing the spectrum.

Dice ranges from repeated noisy searches (logic bench)
   The first dice writer took each die's code range from 200 noisy searches of the model. The
   testbench draws untruncated normal noise (up to 4.08 sigma in a run), so a die could end on a
   code that those searches never reached. The model now follows both branches of every decision
   within five sigma of the threshold and writes the lowest and highest end codes.

Tracking spread 2.2 mm (model, tt)
   The scene first put the target echo at 10 mV at the rf port, half the sweep bench's echo, so the
   slope-to-slope crossings moved with 54 uV of logger noise against half the signal. With the
   sweep bench's 20 mV echo and 40 mV of coupling the spread is 0.78 mm, still above the 0.5 mm
   stretch figure (row tracking_spread).

vcc-last ramp stopped with the SAR in d_cosim (make ramp, tt)
   With trtol at 7, as in the calib bench, the vcc-last run stopped at 3.84 us on "timestep too
   small" in a bias HBT whose temperature function received NaN, during the vcc ramp. The ramp runs
   keep the trtol of 1 that ngspice sets for XSPICE devices, and the run then ends on code 31.

Offset over temperature
-----------------------

Held code 6.84 mV off at 85 C (held, tt, 20 samples)
   The lowpass's 2 um wide input and feedback rppd turned the loads' 2.2 V DC level into a 5.8 mV
   sigma offset, which a PTAT DAC mis-scales by 1 - T / Tcal. At 12 um wide they give 0.83 mV, and
   the held offset fell to 2.95 mV worst of 20 on the schematic. An intermediate revision gave
   3.26 mV on the extracted core; the submitted one gives 2.75 mV (run D).

Supply rejection 18 dB with a larger op-amp pair (psrr, fast)
   A 225 um x 3 um input pair with larger folding and mirror devices cut the op-amp's offset at out
   from 5.3 to 2.3 mV, but its gate capacitance coupled common-mode ripple across the inputs and
   the slower mirror pole unbalanced the folded paths. The op-amp was left as it was.

Comparator threshold moved by -0.96 mV (offset, fast)
   A larger latch input pair cut the threshold sigma to 0.595 mV, but its channel charge kicked
   back through the preamplifier into the threshold deck's 1 kohm ramp source. The latch pair was
   kept at 16 um x 0.5 um, and the comparator stays listed.

Held deck without an operating point (held, tt, sample 14)
   On the extracted core of an intermediate revision, the held deck's operating point failed for
   one mismatch sample on a quad HBT. It did not recur in run D, and nothing in held.py was changed
   for it, so it may return with another netlist.

Benches
-------

Delay sweeps read as one sum (corr, tt)
   The delay grid was written with compose into a plot that the next transient replaced, and
   compose read the list of negative delays as one sum. The grid now lives in the constant plot,
   with every value in parentheses, and the reader checks the grid.


Gain runs of 230 ns took 8 minutes each (tt)
   The 5 MHz lowpass needs 200 ns to settle under a 5 ps step. The gain bench takes the lowpass's
   DC transfer from two operating points a DAC step apart, and the multiplier's DC from 8 to 16 ns.

Figures missing from the gain and calib decks
   ngspice's compose read a list of negative numbers as one sum, and a '>' inside a .control
   expression is an output redirect. Values are now composed in parentheses, and comparisons use gt.

Offset sample stopped at one DAC code (offset, fast sample 17 and tt sample 11)
   A fresh operating point at some codes failed to converge on the quad's self-heating HBTs, and so
   did a DC sweep of the code source. The DAC steps are now read from one transient that walks
   from code 0 through each bit alone.

Supply-ramp run stalled at 4.05 us, with vcc near 1.3 V (make ramp, tt)
   ngspice's step fell to 1e-20 s on an RF pair transistor, whose self-heating model stalls near zero
   current. The ramp run, which records events and is not part of CI, uses reltol 1e-3 and a
   1e12 ohm shunt on every node.

Calib stopped at 0.96 us on a pair HBT at a clock edge (calib, tt)
   Once the bias HBTs had lost their self-heating, the tt run stopped on "timestep too small" at
   the clock edge at 962.5 ns, with the pair at its usual 1.15 V and current, so the stop is the
   solver's and not the circuit's. itl4=100 stopped at the same instant. 1 pS from every node to
   ground (rshunt=1e12) ran through at tt and slow but stopped at fast at the 812.5 ns clock edge.
   Trapezoidal integration ran through at all three corners (run E), but its copy with the
   swapped-code-lines fault stopped at slow at 1.5125 us, so signoff could not judge the fault. Gear
   with a 2 ns step limit ran through at all three corners, to the same codes (21, 18, 23) and
   offsets within 2 uV of the trapezoidal runs, and the calib bench uses it.

Supply-ramp runs stopped in a quad HBT (make ramp, tt)
   With the bias HBTs mended, the vcc-last run stopped at 10.41 us under gear and the vddd-last run
   at 4.96 us under trap, each on "timestep too small" in a quad HBT while the search ran. Each
   order now uses the method under which it ran through (trap and gear), and both end on code 31.

Calib operating point failed with the bias disabled (tt)
   gmin and source stepping fail with every mirror off. The bench starts from an all-zero state
   (uic) with en low for 50 ns.

Layout
------

Tail gates left open (signoff extract, core)
   The kit's nmosHV PCell with 28 fingers leaves every gate finger on its own, with no contact.
   layout/gilbert.py joins the fingers with a poly bar and contacts above the device, inside a
   thick-oxide marker extended over the bar.

Template feedthrough of 4 mV at the loads (core, tt)
   Emitter tracks on Metal5 ran over the base tracks, so lop coupled 10.9 fF into qb1 but 6.9 fF
   into qa1, and the template-only DC at the loads rose from 1.08 mV (schematic) to 4.05 mV.
   The emitter tracks now lie over the units only, with QA and QB taking the upper tracks in turn,
   which gives -0.42 mV.

lop beside outp for half a row (signoff extract, core)
   lop coupled 17.9 fF into outp against 4.1 fF into outn. Ground shields on Metal2 between the
   rows balanced it to 4.1 and 3.7 fF.

colln in two pieces (layout reading of the GDS, fast)
   The QB resistor feet sat on two Metal2 bus pieces joined only through the pair's 0.8 um
   collector track, 15.2 ohm apart against 0.83 ohm for QA, which moved the template-only DC at the
   loads with the template's frequency. A Metal4 bridge under Cq, with Metal3 links to each piece,
   now joins them at 1.88 ohm (``make layout`` prints it).

Wires over the kit's electromigration limits (layout reading of the GDS, fast)
   The tail return ran through a 0.8 um Metal1 strap at 3.6 mA/um, and each load met its spine
   through 6 Via2 cuts at 0.51 mA a cut on a 1.17 um pad. The gnd bar, tail drops, pair collector
   tracks, load pads, spines and vcc bar were widened, and the layout script prints every wire's
   current at the fast corner against the limits of the SG13G2 process specification (section
   2.15) and stops on any wire above its limit.

Emitter metal left out of extraction (layout reading of the GDS, tt and fast)
   2.5 to 3.4 ohm of stubs, spines and vias sat in series with Rq and Re, which capacitance-only
   extraction cannot see, and cost 1.3 to 1.8 dB at 10 GHz. The stubs and spines were widened, the
   script solves each path's resistance from the kit's sheet and via figures, Rq and Re were
   shortened by the printed amount, and the bench core_metal runs the core with that metal in series.

Substrate rings left open (layout reading of the GDS)
   No npn13G2 unit's substrate ring was contacted; the nearest tie was 48 to 202 um away. Each
   ring's sides are now contacted and strapped on Metal1 to ground shields above and below every
   row, the pair's included.

Pair row not a mirror image (layout reading of the GDS, tt)
   The order p n p n | n p n p gave both devices a centroid at the axis but second moments of 464
   and 208 um2, and emitp always took the jumper at the crossing (3.44 against 2.80 ohm). The row
   is now p n n p | n p p n with straight tracks, so no net jumps, emitp's longer spine is drawn
   wider to match emitn's (2.395 and 2.393 ohm), and rfp and rfn leave side by side at the axis.

QB spines shorted to the quad's stubs (signoff lvs, core)
   Widening the emitter stubs to the landing pad's 1.85 um put the QB spines over the outer units'
   stubs, which merged the four quad emitter nets. The QB resistors moved inward to 25.24 um, as
   far as the rppd salicide-block spacing to the QA resistors allows, and the spines are 3.19 um.

QB spines 0.235 um from the outer units' stubs (kit rule M4.e, KLayout space check)
   The 3.2 um QB spines left sixteen Metal4 spaces of 0.235 um to the outer units' 1.85 um emitter
   stubs, under the 0.24 um that M4.e asks beside a line wider than 0.39 um over a run of more than
   1 um. signoff's drc passed them: the kit's KLayout deck runs Mn.e as a separation of each metal
   from its own wide part, which marks no space between two lines that are both wide. The quad
   spines are now 3.19 um, 0.24 um from the stubs, with the same Via4 cuts to the emitter tracks,
   and ``make layout`` runs ``layout/spaces.py``, which checks M1.e, M1.f, Mn.e and Mn.f with the
   kit's values and stops on any space under them.

Comparator and offset bench
---------------------------

Comparator decided with a gain of 1.5 at ff, 85 C and 1.08 V (threshold deck, by hand)
   The single preamplifier's load drop of 0.65 of vddd - Vgs left its pair 0.06 V of Vds, so the
   threshold spread reached 1.57 mV sigma and 5 of 20 samples fell outside the search. A second
   preamplifier stage with both drops at 0.45 of vddd - Vgs holds the gain at 37 to 45 ahead of
   the latch.

Bisection vectors lost in the joint offset run (offset, tt)
   With the four offset decks sourced into one ngspice process, the threshold deck's ``let`` lines
   went into the previous deck's plot, which the new transient no longer saw, so every decision
   failed. The deck now defines its vectors after ``setplot const``.

Noise plot renamed in the joint offset run (offset, tt)
   After the transient decks the noise deck's totals landed in ``noise3``, not ``noise2``. The
   deck no longer names its plot.

Operating point lost with a 50 kohm filter on the op-amp's mirror gates (held, tt)
   Three of 20 samples failed with "Transient op failed" and a NaN in the HBTs' thermal limiter,
   likely because the resistor left a high-impedance node that large gmin steps pulled to ground.
   A 6 pF capacitor from the bias block's flat_gate to vcc replaced the filter, and the held deck
   seeds each moved read from the found read's node voltages.

One pre-trim sample without an operating point (make yield, fast)
   Sample 66 of 200 at fast stopped on "timestep too small" in a quad HBT before its operating
   point, so doc/yield.rst gives the fast corner over 199 samples. The 20 samples that CI runs
   never reach it.

Start-up, op-amp offset and tail reference
------------------------------------------

First trial 12 to 15 mV low at slow (startup, slow)
   out left its start-up level only 0.6 us after en, and the first trial decided 0.79 us after en.
   The Vbe / R cell took 0.4 us to start on its 2 pF pole and every flat current waited for it,
   then the op-amp's vbp and vbf (about 3 pF of gate each) slewed about 1 V from 10 uA. The cell's
   pole is now 1 pF, which still decays without ringing at every corner, and vbp and vbf run at
   40 uA. out - ref at the earliest first decision is now within 0.07 mV of its settled level.

Supply rejection 36.9 dB at fast with a four times larger flat diode (psrr, fast)
   A larger flat diode and copy, tried to speed the start-up, upset the cancellation of vcc ripple
   on flat_gate. It was dropped in favour of the smaller pole capacitor.

Supply rejection 35.4 to 35.6 dB at fast with a degenerated mirror (psrr, fast)
   Source resistors in the op-amp's mirror lowered the pole at its gate by 1 + gm R. A capacitor
   across each source resistor restores the pole at 50 MHz and keeps the resistors' matching at DC.

Systematic offset of -1.07 mV at out with an 8.2 um x 1 um degenerated mirror (op-amp alone, tt)
   The diode node sat 0.5 V above first, so the two mirror halves ran at different Vds. A wide,
   short mirror (66 um x 0.5 um) brought the systematic offset under 0.15 mV.

First decision 0.31 mV off at slow with 5 pF bypass capacitors (startup, slow)
   The mirror's source capacitors charged with a 75 ns tail after en. At 2 pF the first decision
   reads within 0.07 mV.

Trials 2 and 3 off by 0.42 mV at slow and 0.21 mV at fast (scratch step decks)
   A 16-LSB DAC step leaves that much 175 ns later, because the lowpass's 4.1 MHz corner at slow
   settles more slowly than the larger LSB of the nineteen-unit DAC needs. The op-amp does not set
   it (the same figure with an ideal lowpass of that corner and Q).

Vbe / R cell's Vce 1.49 V at the rising en edge (headroom, slow, 3.6 V, -20 C, en low 5.8 us)
   With its pole at 1 pF, QV's collector overshoots 57 ns after en, to within 9 mV of the 1.5 V
   limit and above the 1.4 V kept as design margin (every signal HBT stays under 1.32 V there). The
   row vce_max is met, but the crossing corner ss_bcs_passives, whose bcs capacitor is smaller
   still, reaches 1.545 V (make crossings). The edge is listed in signoff/pending as
   vbe_cell_edge_vce until a clamp or cascode on vbe_collector lets the faster pole keep the margin.

Tail at 2.67 mA at slow, flatness 2.14 dB with the emitter metal (core_metal, slow)
   The tail's reference diode sat at 0.81 V while the tail had 0.27 V of Vds, and its PTAT current
   followed the rppd corner. A cascode now holds the reference's drain at the tail node, and the
   reference sums PTAT and CTAT currents (3.40, 4.15 and 5.18 mA at slow, tt and fast).

Operating point lost on a quad HBT on one tt sample (offset and held, tt, sample 7)
   With a 20 um cascode on the tail reference, gmin and source stepping failed on that sample.
   At 22 um it converges.

Span 4.54 sigma at fast with idac a fixed share of the tail's reference (dac_steps, pretrim)
   The quad's offset term rises faster than the tail from slow to fast. idac takes more PTAT
   current than the tail (1.98 PTAT and 0.35 CTAT units), which gives 5.0 sigma at both ends.

Core layout and its metal report
--------------------------------

gnd's Metal1 at 246 % of its limit in the first solve on the drawn shapes (make layout)
   The gnd pin was modelled as a 0.4 um point, so all of the tail's current entered one corner.
   Pins now span the wire they sit on.

Pair emitter paths 3.02 against 2.47 ohm with crossed emitter tracks (make layout)
   One net crossed through a Metal4 jumper and the other on a Metal5 step. The pair's emitter
   tracks no longer cross, and their spine widths hold them at 2.401 and 2.412 ohm.

Metal solve took 28 s and 143 CPU seconds (make layout)
   The gnd net had 8,500 pieces, solved densely on a multithreaded BLAS. Pieces now double in size
   until a net has at most 3,000, and the Makefile holds BLAS to one thread.

Load metal 5.98 against 5.00 ohm with the loads drawn ABBA (make layout)
   outp's segments are the outer pair of the row. Link heights were changed and the vcc bar doubled
   on TopMetal1, with its pin halfway between the two vcc ends, which gives 5.31 and 5.26 ohm.

Pair collector stubs at 89 % of their limit (make layout)
   The old report listed only typed wires and never these stubs. The solve found them, and they
   are now 1.2 um wide (60 %).

colln 97.9 fF against collp's 84.6 fF after the pair tracks crossed (extracted core)
   Most of it came from the colln bridge under Cq. The bridge went from 6 to 3 um, which left
   84.7 against 74.6 fF; the rest is outer-bus metal that needs colln's two halves joined another way.

Three pre-trim samples without an operating point (make yield, fast)
   Samples 97, 147 and 164 of 200 at fast stopped on "timestep too small" in a quad HBT before
   their transient's operating point, the self-heating model's stall, so doc/yield.rst gives the
   fast corner over 197 samples. The offset bench's noise deck stopped the same way on fast sample
   6 of CI's 20, and a 1e12 ohm shunt on every node of that deck lets it converge.

Measurement code
----------------

Crossing table stopped on a row without a unit (make crossings)
   The reader of signoff's row lines expected a unit after every figure, and the correlation rows
   have none. The unit is now optional, and a test holds such a row.

core_metal's decks logged "Missing .endc" (core_metal, every corner)
   The deck writer stripped ".end" from every line that held it, so ".endc" became "c". It now
   removes only a final .end line, and every command bench fails on "no such command" or a missing
   .endc in ngspice's output.

Design notes
============

Each entry is a design failure met in simulation, with its cause and the fix.
Runs named "scratch" were single-corner ngspice runs of the block's own bench
or of the ring core, outside CI.

OTA mirror starved
------------------

The replica OTA's PMOS mirror was first 4 um wide. At 80 uA a side it needed
so much overdrive that the mirror node sat at 0.40 V at typ and the input pair
ran in triode, so the loop had almost no gain. The mirror is now 40/0.5 um with
eight fingers, and the pair stays saturated.

Cell gain too low and ring too fast
-----------------------------------

With a 48 um pair and 16 um loads the ring ran at 3.68 GHz with a differential
peak of only 0.16 V, and the cell's gain at balance was 1.51 (scratch, typ).
The triode load's small-signal resistance at balance is well below Vsw/I,
because the device is more conductive at a small drain voltage. The pair was
widened to 96 um and then 128 um for gm/Id, and the swing was raised from
0.30 VDD to 0.33 VDD (Vref 0.67 VDD). The gain at balance at code 16 is now
1.82 at ss_hot and 1.93 at typ (``cell`` bench, scratch). Raising the swing
costs 18 mV of tail headroom, which the tail node at ss_cold (0.38 V in the
ring transient) affords.

Load too weak at ss_hot
-----------------------

With 12 um loads vbp was pinned at 0.01 V at ss_hot and 0.014 V at ss_cold,
so the replica loop had lost control of the swing. The vbp-biased half is now
20 um, which puts vbp between 0.11 V (ss_hot) and 0.45 V (ff_cold) at code 16.
At code 31 with Vctrl at VDD the loop still runs out of range at the slow
corners (vbp 0.002 V at ss_hot and 0 V at ss_cold), and a wider load would push
ff_cold above 0.5 V at the lowest current. This is open and listed.

Reference pin left open
-----------------------

An early tail_dac netlist named its reference diode's gate net apart from the
iref port, so the units floated. The diode now sits on the iref port itself.

Series enable switch starved the DAC
------------------------------------

A PMOS switch between the summed unit currents and the vbn diode dropped
0.23 V at typ. At ss_hot the units fell into triode and the ring drew 25% less
current than at typ for the same code. The switch was removed. With en low the
code gates open every unit switch and vbn is pulled down.

Reference gate pulled up for disable
------------------------------------

Pulling the reference gate to vdd while en is low turned every unit off, but
the 50 uA from the generator then needed about 50 ns to discharge the 3 pF of
unit gates after en rose. That was reverted. The reference stays biased and
the unit switches do the disabling.

Reference kicked by every code change
-------------------------------------

With plain on/off unit switches, an unselected unit's drain floated up to vdd.
Each code change, and en itself, moved those drains by about 0.5 V and coupled
charge into the reference gate, whose time constant is about 7 ns. The ring
frequency drifted from 2.74 GHz to 2.50 GHz over 50 ns after en (scratch, typ,
code 16), so the count windows saw a frequency that was still moving, and the
first whole-circuit calibration ended at code 9 and 2.32 GHz (7.2% low). The
DAC now steers each unselected unit into a dump diode at the vbn level. After
the change the frequency settles within 16 ns of en (2.445, 2.443 and
2.442 GHz at 16, 24 and 32 ns).

Replica loop margin
-------------------

With 0.6 pF of compensation the replica loop crossed over at 307 MHz with 25
degrees of margin at typ and 2.5 degrees at ff_cold (``replica`` bench,
scratch). The compensation capacitor is now 50 x 50 um (about 3.75 pF), giving
61 to 86 degrees at 26 to 134 MHz over the four corners.

Vctrl device out of saturation
------------------------------

With a 40 um PMOS master the Vctrl device's drain sat so low at the slow
corners that its slope near 0.9 V was half its slope near 0.6 V (``dac``
bench, ss_hot and ss_cold). The master and its mirror are now 160/0.5 um and
run near 50 mV of overdrive. The slope ratio is 1.02 to 1.16 at every corner.

Decoupling on the reference
---------------------------

A 0.6 pF decoupling capacitor from the reference gate to vdd held the gate at
vdd while the supply ramped, so the units stayed off for about 55 ns after
power-up. It was removed. The gate still carries about 3 pF of unit gates, so
the reference needs about 50 ns after the supply and iref are up, and en must
not rise earlier. The ``startup`` bench enables 50 ns after the supply ramp.

Vctrl share moves with the corner
---------------------------------

The Vctrl device is a plain NMOS with rsil degeneration, so its current at
0.6 V follows the NMOS threshold. It is about 21% of the tail current at typ,
7% at the slow corners and 32% at ff_cold (``dac`` bench). The calibration
absorbs the static shift, but the tuning range below 0.6 V shrinks at the slow
corners. This is open, and the ``tuning`` bench's figures at each corner show
how far.

CML buffer dead at ss_cold
--------------------------

The first cml2cmos (AC-coupled NMOS pairs with PMOS mirror loads, then a kit
nand2) gave no output at all at ss_cold. Its single-ended node swung only
0.15 V to 0.85 V at 1.08 V, which the nand2 did not resolve at 2.5 GHz, and at
ss_hot its duty cycle was 26%. Over 20 mismatch samples at typ the I/Q error
reached 8.5 degrees and 7 samples exceeded 3 degrees (``iq`` bench through
``signoff sim``). A chain of AC-coupled inverters biased at their own trip
point was tried next and failed at ss_cold too, because such an inverter draws
only about 0.5 uA/um there and gave a gain of about 1.6 at 2.5 GHz. The buffer
is now a split-gate class-AB inverter on each input (both gates AC-coupled,
the PMOS gate biased from ib through a mirror and rsil, the NMOS gate
self-biased from the output), then an AC-coupled self-biased inverter that
restores the duty cycle, kit nand2 gates with en and a kit inv_4 driver. Its
duty cycle is 44% to 53% at every corner from 1.5 GHz to 4 GHz (``buffer``
bench, scratch). The plan's NMOS pair with a PMOS mirror load is no longer
used.

Tap swing smaller than the buffer bench assumed
-----------------------------------------------

The ring does not switch fully. Its taps swing about 0.2 V peak to peak a side
(differential peak 0.18 V to 0.22 V over the corners, ``startup`` bench), not
the 0.36 V of a full Vsw that the buffer bench first used. The buffer was
also run from 0.2 V peak to peak. The smaller swing also costs about 3.5 dB of
phase noise against the plan's A = 0.3 V. The ``buffer`` bench itself still
drove 0.18 V peak a side until the second I/Q buffer attempt below. It now
drives 0.1 V peak a side. With the buffer of that time this gave a duty
cycle of 54.2% at typ, 53.0% at ss_cold, 55.3% at ff_cold and 51.5% at
ss_hot (``signoff sim`` of ``buffer`` at each corner).

Slow settling at ss_hot
-----------------------

At ss_hot the replica loop crosses over at 26 MHz, and after en the ring
frequency was still rising 30 ns later at code 31 (2.38, 2.46, 2.49 and
2.50 GHz in windows from 8, 16, 24 and 32 ns, scratch). The first frequency
decks of the command benches measured from 10 ns and read about 3% low there.
They now measure from 20 ns. The logic's first window opens 10 refclk edges
(64 ns) after rst_n.

Coarse range short at ss_hot
----------------------------

At ss_hot the search reaches code 31 before 2.5 GHz (2.36 GHz at code 31 in
the ``tuning`` bench with a 10 ns settle, scratch), and Vctrl moves the
frequency by only 3% to 4% either way. Both come from the Vctrl device, whose
share of the tail current at 0.6 V falls from 21% at typ to 7% at the slow
corners, so the slow corners lose both range and tuning gain. A V-to-I whose
current at 0.6 V does not follow the NMOS threshold is needed, and is listed.

Vctrl current steered by a pair
-------------------------------

The Vctrl device is now an NMOS pair that steers a tail of 32 units between
vdd (the Vctrl side) and vbn (the vmid side), with 32 more units sourced into
vbn. The tail comes from the iref reference, so the tuning range is set by a
current that does not follow the NMOS threshold. The current at Vctrl 0.6 V
moves by under 3% of the total over the corners (``dac`` bench at code 16,
scratch, six corners and crossings).

Short pair devices starved the Vctrl tail
-----------------------------------------

The first pair was 40 um at L = 0.13 um. Its Vgs at 240 uA is 0.58 V at
ss_cold against 0.37 V at L = 1 um, so the tail node fell to 0.04 V and the
pair steered less than a third of its tail (scratch DC sweep, ss_cold). The
pair is now 320 um at L = 1 um.

Degeneration drop starved the Vctrl tail
----------------------------------------

With 140 ohm of rsil a side, the full tail through the vmid side dropped
0.1 V at ss_hot, where rsil is 1.4 times its typical value. The tail left
saturation at Vctrl 0.3 V and tuning down fell to 8.4% of the current at
ss_hot (scratch DC sweep, and the design review of the changed plan). The
resistors are now 100 ohm, and the tail node stays at or above 0.12 V.

Pair reference at half the supply
---------------------------------

With vmid at 0.5 VDD the pair balanced at 0.54 V at the slow corners and
0.66 V at ff_cold, so at Vctrl 0.6 V one side was already mostly steered.
Tuning up fell to 8.9% of the current at ss_cold (scratch DC sweep). At
0.55 VDD the fast corners lost the down side and the DAC step at code 0 rose
to 2.9% at ff_cold (design review of the changed plan). vmid is now 0.525 VDD,
which leaves at least 13% of the current each way and a code-0 step of 2.54%
at every corner and crossing (scratch DC sweep).

PMOS pseudo-resistor off at the slow corners
--------------------------------------------

The reference filter was first a PMOS with its gate at vss. The reference
gate sits at 0.34 V at ss, so that PMOS was off (24 pS at ss_cold) and the
unit gates floated 0.1 V away from the diode on gate leakage (scratch op,
ss_cold). The pseudo-resistor is now an NMOS with its gate at vdd, 0.3 to
0.6 Mohm over the corners.

Reference filter slow after power-up
------------------------------------

The filtered unit gates take 2 to 3 us to follow the diode once the bypass
opens, and en may rise only 50 ns after the supply. Opened at en, the tail
current was still 22% to 37% off at the end of a search (design review of
the changed plan, scratch transients). The bypass now stays closed until
cal_done rises, so the search and the start-up see a fast reference, and the
filter only acts once the band is set.

Replica margin with wider loads
-------------------------------

Widening the loads to 23 um put more gate on vbp, and the replica loop's
margin fell to 50 degrees at ff_cold (``replica`` bench, scratch). The
follower now sinks 300 uA, which moves the vbp pole up, and the margin is
59 degrees at ff_cold and 76 to 87 degrees elsewhere (``replica`` bench,
scratch, four corners).

Reference filter caps pulled the units at power-up
--------------------------------------------------

The filter capacitors on the unit gates first went to vdd. At power-up they
dragged the gates up with the supply, and the 50 uA of iref took 300 ns to
bring them back down (startup bench, scratch). They now go to vss, where the
gates start low and the reference diode pulls them up at once; the price is
that vdd ripple above the filter's pole reaches the units' Vgs in full.

Narrow filter bypass
--------------------

With a 2 um bypass across the pseudo-resistor the unit gates took about
30 ns to settle after en, and the ring ran at 3.76 GHz and 26 mW at typ at
the end of the startup bench's window. The bypass is now 20 um (about
150 ohm), and the gates settle within 5 ns.

Extracted netlist too slow for CI
---------------------------------

Magic's netlist of the ring core holds one transistor a finger, 1,100 in
all, and the ring bench took about 15 minutes a corner on it against 2 on
the schematic (``signoff sim`` of ``ring``, four corners). A first fold of
the fingers into one device of ng fingers ran in 2 minutes but gave
2.77 GHz at code 16 at typ where Magic's netlist gave 2.10 GHz: the kit
divides the gate fringe capacitance by ng, and a 32-finger pair lost a third
of its gate charge (a scratch transient of one 128 um pair, 61 fF against
91 fF). ``layout/merge_fingers.py`` now folds each group of equal fingers
into one finger with m set to their count, which the kit multiplies in
current and charge and scales in mismatch by the area m w l. The ring bench
gives the same figures on both netlists to five digits at typ and ss_hot.

Band low on the drawn core
--------------------------

On the extracted core the ring ran 27% slower than on the schematic at
every code and corner: code 31 gave 2.445 GHz at typ, 2.149 GHz at ss_hot,
2.492 GHz at ff_cold and 2.435 GHz at ss_cold, so band_top missed by up to
19 points and the search could not reach 2.5 GHz at ss_hot (``ring`` bench,
``signoff sim``, Magic's netlist). The cause is the gate fringe of the pair's
32 fingers, which the schematic's ng=32 devices carry only a thirty-second
of, and about 65 fF of wiring on each tap, a third of it in the pair's own
source and drain strips. The band ratio, code 31 over code 0, held at 1.32
to 1.50, against 1.28 needed for 5% at both ends over the corners' spread,
so the band needed a higher current rather than a wider range. Attempt 1:
the tails and the loads grow by 1.5 (tail 120 um, loads 30 um and 6 um, the
replica's quarter with them), with the DAC unchanged.

Attempt 1 gave a band 36% faster at ss_hot (code 31 at 2.93 GHz) and put
code 0 at ss_cold 2.5% below 2.5 GHz, so the band overshot (``ring`` bench,
``signoff sim``, extracted, four corners). Attempt 2: the tails at 112 um in
7 um fingers with the vbn diode at 70 um (1.6 times) moved ss_cold's code 0
only to 2.43 GHz. Attempt 3: the vbn diode at 80 um (1.4 times). Code 31 at
ss_hot is 2.745 GHz (9.8% above) and code 0 at ss_cold 2.226 GHz (10.9%
below); typ spans 2.12 to 3.01 GHz and ff_cold 2.07 to 3.08 GHz (``ring``
bench, ``signoff sim``, extracted). The cell gain at code 16 falls to 1.64
at ss_hot and 1.75 at typ (``cell`` bench, attempt 2's currents), below the
own row's 1.8 and above the four-stage ring's 1.41.

Start-up power read before the reference settled
------------------------------------------------

With every node at 0 at power-up, the reference diode charges the 17 pF of
filter capacitance on its own, with a time constant of about 76 ns, and the
DAC units carry too much until it has. The startup bench read 28 mW at typ
20 to 30 ns after en (en 50 ns after the supply), while the same code drew
19.2 mW once the reference had settled (``startup`` bench, ``signoff sim``,
typ, extracted). The bench now prints both: ``power_startup_mw`` from the
power-up case, and ``power_mw`` from a run whose supply and reference are
settled before en, which the power row reads. en must rise at least 300 ns
after the supply, when the reference is within 1%.

I/Q error over mismatch set by the buffers
------------------------------------------

Over the iq bench's 20 mismatch samples at typ on the extracted core, the
signed I/Q error spread with a sigma of 2.55 degrees (worst 6.68 degrees)
with mismatch in the buffers and none in the ring core, and 1.13 degrees
(worst 2.71 degrees) with mismatch in the ring core and none in the
buffers' own devices (``signoff sim`` of ``iq`` with ``--samples 20``, the
other part's devices given mm_ok=0 in a scratch copy). Within the buffers,
the first stage alone gave 1.59 degrees and the second alone 1.47 degrees,
with the kit's gates in both runs. So the buffers carry the larger share,
split about evenly between their two inverter stages. Not fixed: four times
the area in the first stage would cut its share by half, but its inverters
are biased at their trip point, so their current grows with them. Each
buffer draws 0.72 mA at typ (``buffer`` bench, CI signoff run), most of it
in the first stage, and four times that would take the analog power from
19.2 mW past its 20 mW limit; a smaller coupling capacitor could hold the
taps' load (43.5 fF now) but not the current. The ring's own share alone
reaches 2.71 degrees in 20 samples. Meeting the row needs a buffer whose
matching does not cost class-A current, which is not designed yet;
iq_error_mismatch stays in ``signoff/pending``. The second attempt below
redesigned the buffer along these lines.

Bias-chain noise
----------------

The bias chain's phase-noise estimate at 1 MHz (``noise`` bench: the
relative current noise of the tails from .noise, taken to phase noise by
frequency modulation with the ring's measured current exponent) misses the
own row's -92 dBc/Hz. Attempt 1, the reference unfiltered: about
-82 dBc/Hz. Attempt 2, the unit gates' own capacitance behind the
pseudo-resistor: -83 to -87 dBc/Hz over the corners. Attempt 3, 17 pF of
cap_cmim on the unit gates (pole near 15 kHz) with the tails, the vbn diode
and the replica tail at L = 1 um: -89.2 dBc/Hz at typ on the schematic
(``noise`` bench, scratch, each). On the extracted core with the larger
tails it reads -88.6 dBc/Hz at ff_cold to -90.3 dBc/Hz at ss_hot (CI
signoff run). What is left at 1 MHz is the flicker and white noise of the
tails and the vbn diode themselves, past the filter; halving it needs four
times their gate area, which the tail node's capacitance and the layout
would carry. The sum with the cells' own noise stays within -85 dBc/Hz at
every corner (-87.0 dBc/Hz at worst), and the row stands in
``signoff/pending``.

Replica loop noise on vbp
-------------------------

The phase-noise sum counted the cells and the bias chain only. The replica
loop holds its half cell's output at vref by moving vbp, so the noise of
the replica's own devices reaches vbp inside the loop's bandwidth, and vbp
sets the load of every cell in the ring at once. The noise estimate now
carries it as a third term: the replica's devices' share of the noise on
vbp from a closed-loop .noise of the chain, times the ring's df/dvbp, taken
as frequency modulation.

df/dvbp is read from two ring transients at code 16, the second with vref
pulled down 10 mV by a load on the divider. A load on vref alone also
pulled vmid, the Vctrl pair's reference, which moved the tail current:
10 mV on vref then moved vbp by only -0.05 mV and f by -5.2 MHz, most of it
through vmid (``model`` bench through ``signoff sim``, typ). A second load
now feeds vmid from vdd, both sized from the divider's transfer resistances
at three operating points, so that vmid stays put. With vmid held, 10 mV on
vref moves vbp by +2.73 mV and f by -23.1 MHz, so df/dvbp is -8.5 MHz/mV at
code 16 (typ).

The term is large. At the calibrated code at typ the replica's devices put
1.7e-15 V^2/Hz on vbp at 1 MHz, 96% of it the flicker noise of the replica's
vbp-biased load (xr4, 7.5 um by 0.13 um). The loop moves vbp by that
device's gate-referred noise to hold its output, and the eight loads of the
ring follow it together. The OTA's four devices give 0.6% to 2.7% of the
vbp noise over the corners and the vref divider under 0.1%, so filtering
vref alone would not move the term. This gives -72.4 dBc/Hz at 1 MHz, against
-91.5 dBc/Hz for the cells and -89.4 dBc/Hz for the bias chain, and the sum
of the three is -72.3 dBc/Hz, so pn_total_estimate is missed by 13 dB.
The model's figures at the calibrated code (``model`` bench through
``signoff sim`` at the four corners, one after another), with the rms
jitter of the sum from 1 MHz and from 10 MHz to f0/2:

.. csv-table::
   :header: "Corner", "Cells (dBc/Hz)", "Bias chain", "Replica loop", "Sum", "df/dvbp (MHz/mV)", "Jitter from 1 MHz (ps)", "from 10 MHz (ps)"

   "typ", "-91.5", "-89.4", "-72.4", "-72.3", "-8.2", "15.7", "2.05"
   "ss_hot", "-90.0", "-90.8", "-71.5", "-71.4", "-6.8", "17.6", "2.08"
   "ff_cold", "-92.7", "-88.7", "-72.5", "-72.3", "-10.9", "15.6", "2.04"
   "ss_cold", "-92.3", "-89.6", "-74.3", "-74.1", "-7.6", "13.0", "1.74"

The noise bench makes the same estimate at code 16, with f0 the ring's own
frequency there (``noise`` bench through ``signoff sim`` at the four
corners):

.. csv-table::
   :header: "Corner", "Cells (dBc/Hz)", "Bias chain", "Replica loop", "Sum", "df/dvref (MHz/mV)", "dvbp/dvref", "df/dvbp (MHz/mV)"

   "typ", "-91.4", "-89.4", "-71.9", "-71.8", "2.31", "-0.27", "-8.5"
   "ss_hot", "-89.8", "-91.1", "-71.9", "-71.8", "2.52", "-0.38", "-6.7"
   "ff_cold", "-92.7", "-88.7", "-72.0", "-71.8", "2.10", "-0.19", "-11.3"
   "ss_cold", "-92.2", "-89.5", "-73.2", "-73.0", "2.53", "-0.31", "-8.2"

Note that the cells' term is the formula's, on the cells' white noise. The
flicker noise of each cell's own vbp-biased loads moves the delay as the
replica's does, but each load alone, so it is counted in none of the three
terms. An estimate by reading, not a run: each of the eight ring loads has
four times the replica load's area and an eighth of the ring's vbp
sensitivity, so together they would come about 15 dB below the replica
term, near -87 dBc/Hz at typ.

Not fixed here: the replica and vbp belong to the circuits. The term falls
with the gate area of the replica's load (by about 10 dB for ten times the area)
and with any filter between vbp and the ring's loads that the replica's
own load does not sit behind. Such a filter would slow the swing's
response to a code step, so it would need a bypass until cal_done, as the
DAC's reference filter has.

Noise decks with straight ties
------------------------------

The noise bench and the model's noise deck held three cells at balance with
each output tied to the input of the same sign, a cross-coupled pair that
latches when mismatch tips it. Both decks now hold one cell at balance with
its outputs crossed (xc a b b a), let it drive the cell under test, and load
that cell with the next two as in the ring. Every cell's imbalance is
printed; all four read 0.000 mV at the four corners with no mismatch.

The cell under test also had its bias and inputs from ideal sources set to
the chain's operating point, and the tail noise came from a fifth tail
device typed into the deck with its drain held at 0.5 V. The chain is now
wired as the top level wires it, with the bias generator as an NMOS mirror
and every pin through 1 kohm. ngspice lists each device's share of a .noise
output, so each term sums its own devices: the cell term the cell under
test's, the bias term every device of the chain in the current that the
cell under test draws from its supply through 1 ohm, and the replica term
the replica loop's and its bias mirror's. The generator, the source
resistors and the sense resistor are left out of every term.

With the tail noise taken from a cell's own tail, and the current exponent
from that tail's current at codes 16 and 24, the bias chain's estimate moved
from -89.4, -90.3, -88.7 and -90.2 dBc/Hz (typ, ss_hot, ff_cold, ss_cold,
CI signoff run) to -89.4, -91.1, -88.7 and -89.5 dBc/Hz (``noise`` bench
through ``signoff sim``). The exponent at typ reads 0.69 where the typed-in
tail gave 0.73. pn_bias_estimate stays missed against -92 dBc/Hz.

vbp window over the corners
---------------------------

With the loads at 30 um the replica loop puts vbp at 0.11 V at ss_hot and
0.52 V at ff_cold at code 16, and at 0.556 V at ff_cold's calibrated code
with Vctrl at 0.3 V (``cell`` and ``tuning`` benches, CI signoff run), so
vbp_range and vbp_tuning_high miss 0.5 V there. 28 um loads moved ff_cold's
code-16 figure only to 0.510 V (``cell`` bench, ``signoff sim``), and any
narrower load takes vbp_tuning_low at ss_hot (0.053 V now) below 0.05 V.
The triode load's conductance follows the corner too closely for one width
to hold the window; the rows stand in ``signoff/pending``.

Model against the transistors
-----------------------------

The model fits f = f_ref (I / I_ref)^k to ring transients at codes 0, 16
and 31, with each code's tail current from the DAC's operating points. The
fit leaves 0.07% (typ) to 0.34% (ss_hot) between a transient and the law,
and k reads 0.67 to 0.71 (``model`` bench through ``signoff sim`` at each
corner). At the code where the transistors' calibration ended, the model
is within 0.27% (ss_hot) and 0.42% (ss_cold) of the transistor frequency
(``calibration`` bench through ``signoff sim``). A law fitted on the DAC's
current rather than the tail's own current in the ring works because every
cell's tail mirrors the vbn diode at a fixed ratio, so the ratio falls into
f_ref.

The model's quadrature spread comes from 12 mismatch copies of the buffer
and of the delay cell in one run. At typ it gave 1.94 ps of delay sigma for
a buffer and 0.64 ps for a cell, so 2.49 degrees of I/Q sigma from the
buffers and 0.58 degrees from the cells (``model`` bench, ``signoff sim``
at typ). The iq bench's split over its 20 samples gave 2.55 and 1.13
degrees. The buffers' share agrees. The cells' share is half of what the
ring shows, because a copy driven from a clean source leaves out the
mismatch of the tail currents and loads, which in the ring also moves the
swing and so the next cell's delay.

Logic bench on the model's laws
-------------------------------

With the stand-in ring law replaced by the model's law at typ, scaled to
put 2.5 GHz at code 15.6, the search from code 16 with start_step 15 ended
at code 14, where the bench required a code within 1 of the start. Code 15
gives 63.3 counts there, which reads 63 or 64 by the phase of div_clk, and
``qro.search`` on the same law ends at 14 or 16 depending on the phase. The logic was right and the check was too tight for a law whose
codes are not evenly spaced. The check now takes a code within 1 of the
start or any final code that the model's search reaches at some phase, and
every case is still held to the search with the bench's own edge timing.

Setup margin of the counter
---------------------------

The flow closes div_clk at 0.89 ns (1.12 GHz, 20% above the ring's
highest divided frequency, 3.72 GHz at ff_cold with code 31 and Vctrl at
0.9 V, ``ring`` points through ``signoff sim``) with 15 ps of setup slack at
the slow corner with the 5% derate (``flow`` bench). The limiting path runs
from the window synchroniser's second flop through the counter's enable mux
into each LFSR bit. Repair could not take it past the flow's own 50 ps
margin; a core utilisation of 40% and strong clock-tree buffers gave the
15 ps. A clock gate would take the enable out of the data path, but the
platform lists the gating cell as don't-use.

Flow bench run at every corner
------------------------------

The first CI run with the ``flow`` bench failed its flow rows: signoff
started the bench at all four corners side by side, because the stretch row
logic_power names no corner, and the four runs shared one work folder, so
three of them broke. The bench now works in its own run folder, and the
flow runs four times (about 1.5 minutes each on two cores).

CI time
-------

With the model, its planted fault and the flow added, the whole of CI on a
clean clone took 42 minutes (``qro`` 42, ``ring_core`` 9 and ``tail_dac`` 5
beside it) while another simulation job of about three cores shared the
machine, against 26 minutes before. Under that load a ring transient took
up to 180 s against 40 s alone, and the calibration transient at ff_cold
17.6 minutes. The sum of the benches' minutes rose from 168 to 283. The
30-minute aim was not met in that run. The next clean-clone run, with the
flow in its own run folders and the same job beside it, took 44 minutes
(``qro`` 44, ``ring_core`` 7, ``tail_dac`` 3): every configuration gave its
verdict (qro and ring_core open, tail_dac passed, the four planted faults
caught), but ``.ci/run`` exited 1 because the bench-time listing took the
flow's own work folder for a run folder. The listing now reads run folders
only, which was checked on that run's output; the whole of CI was not run
again after that change.

In that loaded run the benches' minutes summed to 295: calibration 72,
startup 44, tuning 35, replica_step 28, model 27, dac 24, iq 20, noise 13,
ring 12.5, startup_nopull 9, flow 5.4 and div4 4.3. On an idle machine the
model at ss_hot took about 3 minutes and the calibration at ss_hot 8.6
minutes (search 1.9, the whole-circuit transient 5.5, the model's part 1.3).
Three cuts were then timed with ``signoff sim`` at typ, one bench at a time:

* The ``dac`` bench altered its code and Vctrl sources in place instead of
  loading the netlist again for each point. Its run at typ fell from 11.8 s
  to 5.7 s with the same figures. Over the mismatch samples at ss_cold it
  did not give the same figures: each operating point then starts from the
  previous code's, and at two samples it settled elsewhere (sample 30's
  smallest step -0.36% against 0.12%, sample 28's largest step 3.04%
  against 2.67%, ``signoff sim`` of ``dac`` with 30 samples, both forms),
  which failed dac_monotonic_slow_mismatch and dac_step_slow_mismatch in
  the clean-clone run below. Every other sample matched. The cut was
  reverted, so each point is solved afresh again.
* The ``startup`` bench steps at 10 ps instead of 4 ps, which still
  resolves the envelope that it reads. Its run fell from 477 s to 333 s.
  Start-up at code 16 moved from 5.389 ns to 5.385 ns, at code 0 from
  8.297 ns to 8.307 ns, at code 31 from 3.232 ns to 3.257 ns, from vbp at
  VDD from 5.371 ns to 5.392 ns, and the start-up power from 19.191 mW to
  19.192 mW. ``startup_nopull`` stays at 4 ps because that start grows from
  a numerical imbalance, which the time step sets.
* The ``ring`` bench at 8 ps instead of 4 ps saved only 4% (148.6 s to
  143.0 s) and moved the frequency by 0.17%, so it was not taken. A reltol
  of 1e-3 instead of 1e-4 was recorded here as not changing its time; the
  runs below, which set the option in the deck after the configuration's
  own, found otherwise.

CI of commit c27a1ce, before these cuts, ran on a clean clone when that
commit landed and passed in 35.7 minutes.

With the cuts and the second I/Q buffer, the whole of CI on a clean clone
with an empty HOME, alone on the machine, took 55 minutes (``qro`` 54,
``ring_core`` 9 and ``tail_dac`` 3 beside it) and exited 1 on the two DAC
mismatch rows above. Every other row gave its verdict, and the three
planted faults of ``qro`` were caught. The benches' minutes summed to 361,
led by calibration (89, of which 28.6 at ff_cold), ring (56, both
configurations), model (41), replica_step (36), startup (31) and tuning
(29). The calibration and model runs grew with the buffer's larger netlist.
After the revert only the ``dac`` bench was run again (30 samples at
ss_hot and ss_cold); the whole of CI was not run again.

Two further cuts were then made. The divider's converter (below, "Divider
output converter") took 60 of the whole circuit's 350 or so MOS out of every
whole-circuit bench. And a 40 ns piece of the calibration deck at ff_cold,
run alone with ``rusage``, showed that at reltol 1e-4 5916 of 21074 time
points were rejected, at 4.5 Newton iterations a point, and that loading the
devices took 83 of its 93 s. At reltol 1e-3 it took 49 s with 376 rejected
points, and the ring's frequency over the last 15 ns moved from 2.5135 to
2.5120 GHz (0.06%); at typ 69 s fell to 43 s and the frequency moved by
0.04%. The whole-circuit transient decks (``ring``, ``startup``,
``replica_step``, ``iq``, the ring points of ``calibration``, ``tuning`` and
``model``, and the calibration's logic run) now set reltol to 1e-3 after the
configuration's 1e-4; the DC, AC and noise benches and ``startup_nopull``,
whose start grows from a numerical imbalance, keep 1e-4. Each changed bench
was run at one corner with ``signoff sim`` and compared with the same
netlist's earlier figures:

.. csv-table::
   :header: "Bench, corner", "Figure", "reltol 1e-4", "reltol 1e-3", "Run time"

   "ring, ss_hot", "ring_step, band_top, band_bottom (%)", "0.939, 9.385, 18.663", "0.939, 9.381, 18.662", "154 s"
   "startup, typ", "start at codes 16, 0, 31, vbp high (ns); power (mW)", "5.388, 8.292, 3.253, 5.361; 18.885", "5.387, 8.295, 3.254, 5.361; 18.887", "273 s to 200 s"
   "iq, typ (20 samples)", "worst error (deg)", "2.7220", "2.7219", "131 s to 120 s"
   "calibration, ff_cold", "fcal (%), agreement (%), iq_error (deg)", "0.124, 0.225, 0.075", "0.068, 0.271, 0.068", "14.3 min to 9.3 min"
   "tuning, typ and ss_hot", "tune_down, tune_up (%)", "16.8, 17.4; 14.2, 9.54 (CI run before)", "16.8, 17.4; 14.3, 9.54", "325 s, 316 s"
   "replica_step, ss_hot", "settle_step_8 (%)", "1.5 (CI run before)", "1.48", "251 s"

The ring's 1e-4 run is from before the divider's change, and the tuning
and replica_step figures at 1e-4 are the clean-clone run's, before both
changes; the other pairs share one netlist. In the calibration the final
code was 13 in both runs, and its frequency moved by 0.06%. The
whole-circuit logic run at ff_cold took 5.1 minutes against 10.6.

With these cuts, the divider's converter and the ring core's own bench
(below), the whole of CI on a clean clone with an empty HOME, alone on the
machine, took about 33 minutes (``qro`` 32, ``ring_core`` 1 and
``tail_dac`` 2 beside it). The benches' minutes summed to 197: calibration
35 (9.3 at ff_cold), dac 26, tuning 22, replica_step 21, startup 20, model
19, ring 14 (both configurations), iq 13, noise 10, flow 9 and
startup_nopull 7. In ``qro`` the spec check took 24 minutes and the planted
faults' runs 8.5 minutes after it: the tap-load fault's run of model_fcal
(the model bench at the four corners) took 511 s, the other two 5 s and
8 s. That run ended with SIGNOFF FAIL for
``qro`` on the two DAC rows at the slow corners (``signoff/pending``,
dac_monotonic_slow_mismatch and dac_step_slow_mismatch); every other miss
was on the list, and ring_core and tail_dac signed off. With those two
rows on the list, CI on the final commit passed in 30 minutes (``qro`` 30,
its faults' runs 434 s; ``ring_core`` 1 and ``tail_dac`` 3 beside it) with
the same ``values.csv``. ci_time stays in ``signoff/pending``: at the aim,
with no margin.

I/Q buffer, first attempt
-------------------------

The I and Q buffers' bias inputs were joined into one node fed by both
mirror devices, so that the mismatch of the two PMOS bias devices is common
to both buffers. Over the iq bench's 20 samples at typ the signed I/Q error
fell to 1.92 degrees sigma (from about 2.8), worst 4.11 degrees, three
samples above 3 degrees (``signoff sim`` of ``iq``, 20 samples, in a scratch
copy). Not taken into the design in this landing: the row is still missed,
and the change was not run through the other benches.

I/Q buffer, second attempt
--------------------------

A sensitivity run split the buffer's delay spread by device. In a scratch
deck outside the project, each device of the buffer in turn was given a
three-sigma step of each term of the kit's mismatch sections (threshold,
length and width), all in one nominal transient at typ with the ring's swing
(0.095 V peak a side at 2.5 GHz through 220 ohm, inv_4 and 20 fF load). The
steps, divided by three and summed in quadrature, gave 1.90 ps of mean-delay
sigma, against 1.75 ps and 1.87 ps from two draws of 30 mismatch copies in
the same deck. The first stage's current set most of it: its PMOS (0.90 ps),
the PMOS diode (0.77 ps) and each NMOS mirror device (0.56 ps), because the
stage's phase at 2.5 GHz follows its output resistance. The second stage
followed (0.67 ps from its PMOS length, 0.66 ps from its NMOS threshold), then
the kit gates (0.54 ps from the driver's pull-up alone; the two nand2_2 and
the inv_4 behind an ideal converter gave 0.65 ps over 30 copies). Note that the kit's
mismatch sections draw a 2 nm length error and a 4 nm width error once per
device, whatever its area, which is 1.5% of the current of any 0.13 um
device however wide.

The buffer now has the NMOS mirror at 8 um by 2 um, the first-stage PMOS and
its diode at 0.16 um and drawn as six and three devices, the second stage at
0.2 um with its PMOS as four devices, a weak cross-coupled pair at the nand2
outputs so that both chains set each edge, and four inv_1 as driver. In the
scratch deck its sigma fell to 1.31 ps (30 copies). Over the iq bench's 20
samples at typ on the extracted core, the worst I/Q error fell from 5.64 to
3.06 degrees, one sample above 3 degrees, with a signed sigma of 1.17 degrees
(``signoff sim`` of ``iq`` with ``--samples 20``). A second draw
(``--seed 2``) gave 2.78 degrees worst and 1.37 degrees sigma. The claim
first written here, that the ring core's own share (1.13 degrees sigma) now
carried most of what was left, was wrong: that run left the mismatch of the
buffers' kit gates on. The split of the third attempt below gives the ring
core 0.33 degrees. At typ the buffer draws 0.83 mA (0.75 mA before at the same
drive), its duty cycle is 49% to 51% over the four corners, the pin loads the tap with 46.7
fF (50.9 fF at ss_cold), and the analog power is 19.44 mW (``buffer``,
``startup`` and ``div4`` benches through ``signoff sim``, one corner each).

Three other forms were run and not taken:

* The same buffer with the first-stage PMOS at 0.2 um gave 2.79 and 2.59
  degrees worst on the two draws (signed sigma 1.10 degrees), but at code 31
  at ss_cold (3.04 GHz) clk_i no longer fell below 0.56 V, and the ``ring``
  bench found no edges there.
* At 0.13 um, the ring passed at ss_cold, but the iq bench gave 2.92 and
  4.69 degrees worst on the two draws (signed sigma 1.82 and 2.02 degrees).
* A CML preamp with rppd loads ahead of a self-biased converter added little
  mismatch of its own, but the converter behind it then saw too small a
  swing. With a 0.26 um converter the sigma fell to 1.12 ps, and the output
  no longer swung to the rails at ss_cold. A two-stage CML chain gave 1.46
  ps with no output at ss_cold and a 67% duty cycle at ss_hot.

iq_error_mismatch stayed in ``signoff/pending`` with 3.06 degrees.

I/Q error, third attempt
------------------------

The split was measured again on the second buffer, in a scratch copy of one
sample folder of the ``iq`` bench at typ (extracted core), with mm_ok=0 on
every device outside one group and 20 seeds (1 to 20) a group. Signed I/Q
error sigma, degrees:

.. csv-table::
   :header: "Group with mismatch", "typ", "ss_cold"

   "ring core (extracted)", "0.33", "0.41"
   "buffers' own devices", "1.41", ""
   "of these: bias chain (mirror, diode, PMOS bias resistors)", "0.66", ""
   "of these: first stage", "0.60", "1.12"
   "of these: second stage", "0.62", "1.32"
   "of these: MOS feedback pairs", "0.32", "0.31"
   "of these: cross-coupled pair", "0.09", ""
   "of these: coupling capacitors", "0.00", ""
   "buffers' kit gates (nand2_2, inv_1)", "0.78", "0.87"
   "divider and its dummy", "0.01", ""

The ss_cold column was run after the bias change below. With no mismatch at
all the error was -0.55 degrees at typ, against +0.21 degrees with the
schematic ring core, so the layout added a systematic part. The extracted
taps showed why: in the ring's channel the vdd track ran 0.3 um from r4p and
the vbp track beside r1n, and inside the delay cell outp ran 0.3 um from a
vss track (outp 39.1 fF against outn 34.4 fF). Each tap's two sides differed
by 4 to 11 fF, and each buffer takes one side through its driving chain.
Two changes were made:

* The layout script keeps 2 um between the taps' tracks and any other track,
  in the ring's channel and inside the delay cell. The taps' sides now
  differ by at most 1.2 fF, and the error with no mismatch is -0.06 degrees
  at typ. The stage delays read from the taps are 44.1, 45.8, 44.1 and 46.0
  degrees (the divider's and its dummy's taps are the longer ones), and the
  I/Q taps' own error is 0.1 degrees. The ring at ss_hot moved from 9.49% to
  9.39% of band top, and the delay cell's gain at typ stayed 1.76 (``ring``
  and ``cell`` benches through ``signoff sim``). DRC, LVS and the own rule
  script pass on the new layout.
* The I and Q buffers share their PMOS bias node (port pb of cml2cmos, net
  pbuf in qro_top), so the bias chains' mismatch moves both buffers alike.

Over the ``iq`` bench's 20 samples at typ the worst error is now 2.37
degrees (signed sigma 1.26 degrees), and 2.37 degrees again with
``--seed 2`` (sigma 1.24 degrees): iq_error_mismatch is met, the stretch
(1.5 degrees) is not. The row is judged at typ. The divider's new converter
(below) took devices out of the netlist ahead of the buffers, which draws
other samples: 2.72 degrees worst (sigma 1.37) with the default seeds and
2.41 degrees (sigma 1.44) with ``--seed 2``. So the margin is thin: with a
sigma of 1.3 to 1.4 degrees, a draw of 20 samples passes 3 degrees only with
a probability of about 0.55 to 0.65, and all four draws run so far passed. The same 20 samples at the
other corners, which no row judges, give 2.61 degrees worst at ff_cold
(sigma 1.20), 3.56 at ss_hot (sigma 1.57) and 4.33 at ss_cold (sigma 2.02)
(``signoff sim`` of ``iq`` at each corner). At ss_cold both inverter stages
run near weak inversion at 1.08 V, where the stage current follows the
threshold exponentially, and the buffer's delay from tap to output is
307 ps at ss_cold and ss_hot against 225 ps at typ (``buffer`` bench), so
the same relative spread costs more phase. A buffer whose stages take their
gain from a current that a long, strongly inverted device sets, or from
resistor loads, would cut this; it is not designed.

Two forms were run and not taken. The first drew every MOS of the two inverter stages
as single-finger devices (six and twelve where there were one and six), so
that the kit's once-a-device length error averages over more draws. The
narrow single-finger devices carry more junction capacitance and a
different threshold, and at ss_cold 10 of 20 samples lost the Q buffer's
edges (``iq`` post: no Q crossing within a period). The second replaced
each chain's two kit nand2_2 by own devices: the same input PMOS and NMOS
widths as four single-finger devices each, an 8 um footer NMOS on en and a
0.3 um PMOS that holds the output high while disabled, with four or six
kit inv_1 as driver. In a nominal ``buffer`` deck at ss_cold the delay from
tap to output moved only from 307 ps to 302 ps and the duty cycle from 51% to
55% to 58%: the second stage's output reaches the gate with 0.42 V of peak
swing, so the gate runs as a slow linear stage whatever its size. A cross
resistor of 4 kohm (rppd) between the two chains' first-stage outputs, for a
well-matched load that sets the stage's pole, cut the first stage's delay
from 69 ps to 44 ps but its gain from 3.5 to 2.5, and the duty cycle at the
output went to 77%; with a second resistor at the second stage the output
stopped switching. The MOS feedback pairs at 1 um instead of 0.5 um, for
less output conductance of poor matching, held the stages' offset so long
that clk_i did not switch between 16 and 20 ns in any of the 20 samples at
ss_cold (``iq`` bench through ``signoff sim``).

Repeated time points in the calibrated clocks
---------------------------------------------

The first clean-clone run after the reltol cut failed the calibration at
ss_hot and ss_cold: the bench exited after its whole-circuit run because
``calibrated_iq.txt`` held five rows at 12.8 ns, and the waveform reader
refuses a time that does not increase (a must-fail case of its tests). At
reltol 1e-3 the logic's events at a refclk edge left repeated time points in
the plot that wrdata writes. The deck now steps with a 1 ps print step and
a 4 ps largest internal step, and puts the two clocks on the even 1 ps grid
with ``linearize`` before writing them; the measures still read the
simulator's own points. ``signoff sim`` of ``calibration`` then gave
iq_error 0.0387 degrees at ss_hot and 0.0606 degrees at typ, against 0.0600
degrees at typ in the failed run, whose typ file had no repeated rows (final
code 13 at typ and 19 at ss_hot). A 4 ps grid, tried first in a scratch copy,
put a pattern of up to 0.35 degrees into the single periods' errors, from
the grid beating with the period.

Ring core bench on its own
--------------------------

The ring core's configuration ran the whole-circuit ring bench, which holds
the replica bias, the divider, its dummy and the buffers. None of them is
drawn, so ring_step stayed open there although it was met, and the bench
took about 9 minutes of CI. ``benches/ring_core.sp`` now runs the drawn core
alone: an ideal 50 uA sink at iref, the enables and code pins from sources,
vmid at 0.525 VDD, 55 fF on every tap (a CML input stage and its wire), a
2 ns kick on r1p for the start, and as replica a drawn delay cell with one
side fully on whose output an ideal amplifier (gain 50, 2 ns pole) holds at
0.67 VDD through vbp. Its figures (``signoff sim`` of ``signoff/ring_core.toml``
at each corner), with the whole-circuit ring bench's from the clean-clone
run before in brackets:

.. csv-table::
   :header: "Corner", "ring_step (%)", "f at code 16 (GHz)", "vbp at code 16 (V)", "Replica error at code 15 (mV)"

   "typ", "1.15 (1.11)", "2.484", "0.305", "0.2"
   "ss_hot", "1.03 (0.94)", "2.412", "0.106", "-3.8"
   "ff_cold", "1.31 (1.25)", "2.382", "0.522", "4.5"
   "ss_cold", "1.05 (1.02)", "2.652", "0.094", "-4.0"

The taps' loads are heavier than the top level's, so the frequencies lie
below the whole circuit's; vbp matches the cell bench's (0.308 V at typ,
0.524 V at ff_cold). A first form of the loop, with a 20 ns pole, had not
brought vbp down from VDD by 24 ns at ss_hot (replica error -328 mV) and at
ss_cold the ring had not started by then. ``signoff run
signoff/ring_core.toml`` now signs off in 25 s.

Divider output converter
------------------------

The divider's output went through a third copy of cml2cmos, built for a
matched delay at 2.5 GHz, where the counter needs only one edge a period
at 0.375 to 1 GHz. It is now a mirror-loaded NMOS pair on the divider's
reference (50 uA) and a kit nor2_2 with enb, five MOS and a gate where
there were 69 MOS with the kit gates'. The ``div4`` bench's ratios stay within 4.00 to 4.01 at 1.5, 2.5
and 4 GHz at all four corners, the analog power at typ fell from 19.44 mW to
18.89 mW (``startup`` bench), and the startup bench at typ ran in 273 s
against 333 s (``signoff sim``, one corner each).

Model bench time
----------------

The model bench took 5.4 minutes at typ (``signoff sim``, with the noise
bench running beside it), and the planted tap-load fault reruns it at the
four corners after the spec check, which made that part of CI 7 to 8.5
minutes long. Most of the time went to three ring transients of about 50 s
each and the mismatch copies' transient of 120 s. The bench now runs its
decks two at a time: the DAC's operating points, the ring at codes 0, 16
and 31 and the ring with vref moved share two lanes, and the mismatch
copies run as two decks of six, the second on the next seed. The copies'
transient is 8 ns with the delays read after 4 ns, where it was 12 ns
from 6 ns; over the same 12 copies at typ the sigmas moved by under 0.1%.
The second deck's seed draws six new copies, so the spread's figures moved
as a new draw would: at typ the buffer's delay sigma from 1.09 to 1.25 ps
and the cell's from 0.75 to 0.61 ps, and the I/Q sigma from 1.55 to 1.69
degrees (``model`` bench through ``signoff sim``, typ).
In ``signoff sim`` of the model at the four corners one after another, on a
machine that other simulations kept five to seven cores busy, the bench took
11.7 minutes, about 2.9 minutes a corner, with 22 minutes of processor time
(5.5 a corner). The processor time is about what it was, since a fourth ring
transient (vref moved) came in as the copies' transient shrank, so the spec
check gains little, while the planted fault's rerun, whose four corners run
at once on otherwise idle cores, should take about half its 7 to 8.5 minutes.
That rerun was not timed here. The noise bench took 3.6 minutes at typ on the
same busy machine, against 2.8 minutes before (``signoff sim``): it runs a
third ring transient for df/dvref, and its three transients now ease reltol
to 1e-3, which moved f at code 16 and 24 by under 0.001%.

Load cells latched in the DAC bench
-----------------------------------

The ``dac`` bench loads the DAC with four delay cells at balance, so that the
tails sit at their working drain voltage. Each cell had its outputs tied to
its inputs of the same sign, a cross-coupled pair with a loop gain of 1.6 to
1.9. With mismatch the cells latched at random from code to code, and the
tail current moved with them. That, and not the units' headroom or matching,
gave the slow-corner mismatch misses: the smallest step of -0.30% and the
largest of 3.09% at ss_cold (CI run before). Each cell's outputs now drive its
inputs crosswise, so the cell is its own inverting feedback and settles at
balance. The ``cell`` and ``replica`` benches and ``dac_core.sp`` hold their
cells the same way, and each bench prints every cell's largest differential
output over its points (``imbalance_*_mv``).

With the crossed loads (``signoff sim`` of ``dac``, 30 samples at typ, ss_hot
and ss_cold, nominal at every corner):

.. csv-table::
   :header: "Corner", "Smallest step (%)", "Largest step (%)", "Worst over 30 samples (%)", "Largest imbalance (mV)"

   "typ", "1.274", "2.148", "1.258 and 2.173", "5.9"
   "ss_hot", "1.068", "1.926", "1.057 and 1.944", "6.0"
   "ff_cold", "1.397", "2.427", "not run", "0 (nominal)"
   "ss_cold", "1.158", "1.886", "1.146 and 1.902", "5.5"

Ideal elements in the core benches
----------------------------------

The drawn blocks' own benches rested on ideal elements: ``ring_core.sp`` set
vbp with a behavioural amplifier and vmid with a controlled source, and
``dac_core.sp`` held vmid and the tails' drains with sources. ring_step and
dac_monotonic in ``signoff/ring_core.toml`` and ``signoff/tail_dac.toml``
were judged on a loop that does not exist. Both benches now place the
drawn block among its neighbours from their schematics. ``ring_core.sp``
holds the replica loop, which sets vbp and vmid, one CML input stage on
every tap (``div4_dummy``, the divider's input, on r1 and r3, and
``cml2cmos`` on r4 and, inverted, r2, each into a kit inv_4), the top
level's start-up pull, and the kit gates and code buffers of ``qro_top``.
``dac_core.sp`` holds four delay cells at balance, whose tails the DAC
drives, and the replica loop. en, enb and fast come from kit gates through
1 kohm in both.

With the neighbours (``signoff sim`` of each configuration's bench at each
corner), against the ideal elements' figures of the section "Ring core
bench on its own" in brackets:

.. csv-table::
   :header: "Corner", "ring_step (%)", "f at code 16 (GHz)", "vbp at code 16 (V)", "Replica error at code 15 (mV)", "dac_monotonic (%)"

   "typ", "1.107 (1.15)", "2.601", "0.300", "9.1", "1.274"
   "ss_hot", "0.815 (1.03)", "2.417", "0.118", "-5.2", "1.093"
   "ff_cold", "1.251 (1.31)", "2.613", "0.505", "13.7", "1.394"
   "ss_cold", "0.964 (1.05)", "2.677", "0.100", "8.3", "1.163"

A corner of the ring bench takes about 1.7 minutes against 25 s, and one of
the DAC bench about 1.5 minutes. The DAC bench no longer sweeps Vctrl, which
its configuration does not judge.

Start-up read from a power-up that the datasheet forbids
--------------------------------------------------------

The ``startup`` bench raised the supply in 1 ns and en 50 ns later, where
the datasheet asks for at least 300 ns, so the reference was still charging
and the DAC's units ran hot at en. The vbp case set vbp to VDD at t = 0, long
before en, so it read the same as the code 16 case. The start was the first
time that the taps reached 80% of their final peak, and nothing checked that
the ring still ran at the end. The bench now follows the datasheet: the
supply ramps over 1 us, and en rises 300 ns after the supply has reached
VDD. In the vbp case a kit PMOS in the bench (10 um, from vdd to vbp) holds
vbp near VDD until en turns it off; the bench prints the level that it holds
(``vbp_held_v``, 0.98 V at 1.08 V supply at ss_hot, 1.13 V at typ). The
start time is now the time after en from which every half cycle's peak of
the r4 taps' differential signal stays within 20% of the final amplitude,
the mean peak over the last 10 ns (``benches/startup_post.py``). Each case
prints its final amplitude and its clk_i edges over those 10 ns, and a case
with fewer than 15 edges or a peak under 50 mV fails its bench, so a stopped
ring fails its row. ngspice holds one step limit for a whole run, so a sine
source on an RC of its own switches on 5 ns before en and holds the step
near 11 ps while the power-up goes by in steps of up to 1 ns. At typ the
code 16 start read 9.15 ns this way against 8.94 ns with 4 ps steps.

Start times in ns, with the final differential peak in V (``signoff sim`` of
``startup`` at each corner, and of the crossing configuration's ``startup``
at the crossings):

.. csv-table::
   :header: "Corner", "Code 16", "Code 0", "Code 31", "vbp held at VDD", "Peak at code 16"

   "typ", "9.15", "13.34", "7.09", "9.72", "0.189"
   "ss_hot", "8.60", "13.11", "12.61", "8.00", "0.162"
   "ff_cold", "11.60", "13.35", "8.96", "11.82", "0.198"
   "ss_cold", "9.03", "14.50", "5.89", "10.13", "0.190"
   "ss_cold_hv", "10.55", "14.63", "8.01", "11.27", "0.217"
   "ff_hot_lv", "16.46", "26.75", "9.98", "22.43", "0.102"
   "ss_hot_bcs", "8.50", "11.43", "11.65", "6.17", "0.161"
   "ff_cold_wcs", "11.97", "14.81", "8.86", "12.20", "0.198"

The analog power at code 16 over the last 10 ns is 18.93 mW at typ, now
with the reference settled in the same run. The no-pull case, paced the
same way, starts in 9.88 ns at typ (9.70 ns with 4 ps steps), 5.99 ns at
ss_hot, 11.66 ns at ff_cold and 8.85 ns at ss_cold (``signoff sim`` of
``startup_nopull``). A corner of the ``startup`` bench
takes 5 to 6.5 minutes, and one of ``startup_nopull`` about 2.5 minutes.

At the ff_hot_lv crossing code 0 takes 26.75 ns and the vbp case 22.43 ns,
against 20 ns, and the final peak is about half of the other corners'. A
scratch run of code 0 there, saving the bias nodes, shows the sequence. The
start-up pull holds r1 about 0.15 V apart from 1.2 ns to 5.5 ns after en,
and vbn is within 30 mV of its level by 3 ns. vbp, however, waits at its
hold level (0.22 V, with the OTA output tied to the 0.6 VDD tap) and climbs
to its working level of 0.34 V only over about 10 ns. When the pull lets go
at 5.5 ns the loads are still too strong for the ring's gain to exceed the
four-stage ring's 1.41, and the imbalance dies away to under 1 mV within
1 ns. The oscillation then grows from that residue at a few percent a cycle
as vbp rises, and stays within 20% of its final 0.10 V only from 26.75 ns
after en. The
cell's gain at balance at this crossing is 1.52 at code 16 and lower at
code 0 (``crossings_cell``), so the ring has least margin here.

Two scratch variants of that run (code 0 at ff_hot_lv, copies of the
schematics, not committed) separate the causes. With the OTA output held at
the 0.67 VDD tap instead of the 0.6 VDD tap while disabled, vbp starts at
0.27 V and the start falls to 18.66 ns. With the pull's capacitor doubled in
area, so that the pull lets go about 11 ns after en with vbp near its level,
the imbalance still dies away on release and the start is 21.46 ns. A longer
pull alone does not mend it. The mend needs a vbp hold level near the working
level and more small-signal gain at the band's low end at this crossing, or
a start-up kick that leaves the ring swinging rather than a static imbalance.
Both are circuit changes to the replica loop and the top level's start-up,
and are not made here. ``crossings_startup`` stays open with these figures.

Replica margin at the band's ends
---------------------------------

The ``replica`` bench took the loop's margin at code 16 and Vctrl 0.6 V
alone. The margin falls as vbp rises, that is at low current, so the bench
now takes it at codes 0, 16 and 31 by Vctrl 0.3, 0.6 and 0.9 V and prints
each point's (``pm_code0_vctrl_low_deg`` and so on). replica_pm is the worst
of them. A point at which the loop's gain stays below 0 dB has no crossover
and no margin, because the loop no longer holds the swing there. Such a
point is counted (``points_without_crossover``, own row
``replica_pm_points``) and left out of the worst. Margins in degrees
(``signoff sim`` of ``replica`` at each corner):

.. csv-table::
   :header: "Corner", "Code 0 (0.3, 0.6, 0.9 V)", "Code 16", "Code 31", "Worst"

   "typ", "61.1, 70.2, 77.0", "71.4, 77.1, 81.2", "77.4, 81.0, 84.2", "61.1"
   "ss_hot", "75.5, 82.2, 86.1", "82.6, 87.4, 91.7", "87.4, 93.4, none", "75.5"
   "ff_cold", "52.6, 54.9, 65.5", "58.6, 62.5, 70.8", "65.2, 68.3, 74.7", "52.6"
   "ss_cold", "66.6, 76.2, 80.3", "75.9, 83.1, 86.8", "82.3, 89.2, 108.9", "66.6"

At ff_cold code 0 with Vctrl at 0.3 V and 0.6 V (vbp 0.63 V and 0.59 V) the
margin is below 55 degrees, so replica_pm now fails at ff_cold. At ss_hot,
code 31 with Vctrl at 0.9 V puts vbp at 6 mV and the loop's gain at
-4 dB, the case of vbp_range_max_current. Both need a change to the replica
loop (more compensation, or a follower that keeps the vbp pole above the
crossover at the highest vbp), which is not made here.

Logic's move checked against its own count
------------------------------------------

The transistor calibration runs the logic's last step from a preset code,
and one code is about 1.1% of frequency, so a logic that never wrote its
code, or moved the wrong way, would still have met fcal and agreement. The
calibration bench now counts div_clk's rising edges on the whole-circuit
transient between the 10th and the 26th refclk rising edges after rst_n,
the logic's count window, and checks that the final code is the start code
plus the step for a count from 16 to 63 and minus the step otherwise (own
row ``calibration_move``). An edge within 20 ps of either end of the window
may count either way, so both moves are then accepted. At typ the window
held 64 edges and the logic moved from 14 to 13, at ss_hot it held 63 and
the logic moved from 18 to 19, at ff_cold 64 (14 to 13) and at ss_cold 64
(10 to 9) (``signoff sim`` of ``calibration`` at each corner, with fcal,
agreement and iq_error as in the last CI run). On the typ record a final code of 14 or 15 gives ``move_error`` 1
and 2.

Reset test that never released reset
------------------------------------

The Icarus reset test sampled the outputs while reset was held, so with
``clear <= 1'b1`` deleted from the reset branch of cal_ctrl it still counted
no unknown bits. It now releases reset with refclk and div_clk running,
samples code and cal_done on every edge of both clocks until four refclk
cycles after cal_done, and fails when cal_done does not rise within 160
refclk cycles. With that line deleted on a scratch copy the test counts 5680
unknown bits over 1434 samples, the code unknown from the first decision;
as committed it counts none. ``logic_cosim`` now has rows: through
``d_cosim`` the logic searches from code 16 with step 4 against a 600 MHz
div_clk and ends at 23 (16, 20, 22, 23), then after a second reset against
650 MHz and ends at 9 (16, 12, 10, 9) (``signoff sim`` of ``logic_cosim``
at typ). A second run of one deck cannot reuse its Icarus image after
``reset``, so both searches share one transient.

Supply pushing
--------------

A 12 mV step on vdd moved the ring by +5.5 MHz/mV, the same over the first
3 ns and 50 ns after the step, and a settled 12 mV move gave -0.90 MHz/mV,
against a Vctrl gain of 2.18 MHz/mV (``supply`` bench through ``signoff
sim``, typ, calibrated code 13). Four paths were found by moving one at a
time in scratch copies of the circuit (same bench at a fixed code 13, typ):

- The DAC's filter capacitor went to vss, so above the filter's pole a
  supply step landed whole on the units' source-gate voltage. With it
  moved to vdd the fast figure fell from +5.5 to +4.6 MHz/mV.
- The replica's compensation capacitor went to vss, so vbp stood still
  while vdd moved the loads' sources. Moved to vdd, the fast figure fell to
  +0.46 MHz/mV.
- vmid, the Vctrl pair's reference, is 0.525 VDD, while Vctrl is held
  against vss. Holding vmid fixed (an ideal source, scratch only) moved the
  settled figure from -1.16 to +0.08 MHz/mV and the DC figure from -0.90 to
  +0.33 MHz/mV.
- The swing is 0.33 VDD. Holding the swing fixed as well (ideal, scratch
  only) moved the DC figure to +1.08 MHz/mV, which is what the tails' and
  units' output conductance give when the supply lifts their drains.

The product now takes the first three: the DAC's unit gates carry no
capacitor of their own beyond the units' gates, whose capacitance goes to
vdd; the compensation capacitor goes to vdd; vmid reaches the Vctrl pair
through a pseudo-resistor filter to vss with its own bypass. vref's
capacitance is split 2:1 between the rails as the divider splits the
supply, so a fast step moves it as a slow one does.

The DC figure is not met and is not within reach of this architecture. The
ratio-metric swing and vmid are what carry the band over the corners,
because the corners pair the slow process with the low supply: removing
either moves the band edges by several percent (vmid alone would move
ff_cold's band bottom by about 9% and ss_hot's top by about 2%, estimated
from the Vctrl gain), and the other terms spread by 2 MHz/mV between ss_hot
and ff_cold, so no single vmid slope brings every corner within
0.25 MHz/mV.

Power-down
----------

With en low the block drew 5.7 mA at typ: the DAC's units ran into the dump
diode, and the block biases, the divider, the dummy divider and the
buffers stayed on. Three ways of switching the core's part off were tried
(scratch transients of the whole circuit from en, ``signoff sim``):

1. The reference cut at the iref pin, its gate held at vdd, and a 4 ns
   kick at en to bring the unit gates down. The gates took 40 to 80 ns to
   settle and the kick's landing moved with the corner; at ss_cold the unit
   gates stood 0.22 V above their level 10 ns after en and the ring had not
   started.
2. The divider and the replica's follower switched off as well. vbp and
   vmid then had to recover at en, and the ring benches, which read 24 ns
   after en, read the ring 13% slow at ss_hot, code 31 (band top -4.2%,
   ``ring`` bench). A 32 kohm divider that stays on recovered vmid from
   the Vctrl pair's kick in about 40 ns, still too slow.
3. The reference, the divider and the replica's branch stay on (about
   0.7 mA); the DAC's units, the other block biases and the replica's OTA
   are switched off. The units are steered to the dump node as before, and
   the dump diode's switch opens, so they carry no current.

The product takes the third. At en every unit drain falls from vdd to its
level and pulls the unit gates down through the units' gate-drain
capacitance; a 0.54 pF capacitor from en to the unit gates puts most of that
charge back, and the filter's bypass stays closed for about 50 ns after en
(a PMOS pseudo-resistor into 0.34 pF, cleared when en falls), so the gates
have settled when it opens, also on a restart with cal_done still high.
Opening the bypass moves the unit gates by 2 to 5 mV, which the filter then
takes out over some microseconds.

Replica margin at the band's low end
------------------------------------

Read over codes 0, 16 and 31 by Vctrl 0.3, 0.6 and 0.9 V, the replica loop's
margin fell to 52.7 degrees at ff_cold, code 0 and Vctrl 0.3 V (``replica``
bench through ``signoff sim``), where the ring's current is least and the
replica's output pole lowest. 400 ohm of rsil in series with the
compensation capacitor puts a zero near 110 MHz. The worst margin is now
89.5 degrees at ff_cold and 97.5 at typ; 800 ohm gave 71.7 and 68.2
degrees, as the crossover moved past 600 MHz (scratch copies, same bench).

Tap loads' power-down, not taken
--------------------------------

With en low the whole circuit drew 5.72 mA at typ (``standby`` bench,
scratch). The divider and its dummy ran their reference diodes, clock
devices and converter, and each buffer kept its bias chain and both
self-biased inverter stages at their trip point. A power-down of the tap
loads was built and measured (scratch branch, ``signoff sim``): a PMOS
switch between each block-bias mirror and its block, an enb port on the
dummy for its latch supply, and in each buffer pb pulled to vdd, the second
stage's inputs pulled low and its feedback pairs opened, with a
transmission gate that shorts the pairs for about 8 ns after en. The tap
loads then drew 0.015 uA at typ. It was not taken, for two reasons:

* At ss_cold the buffers' clocks dropped out after the wake. Over the
  ``iq`` bench's 20 samples clk_i toggled from about 12.9 ns, stopped after
  about 14.4 ns and ran again only at 16.7 ns to 19.1 ns, so 14 of 20
  samples gave no figure. A 5 ns wake left the same gap. The stages' return
  to their own bias once the ring's swing appears sets it.
* A bias switch on the buffers alone, in the product, stopped the ring
  bench's clk_i count at ss_cold in the same way (``calibration`` bench at
  ss_cold, scratch).

The product switches off only the divider's and the dummy's bias branches
in their drains; the buffers keep theirs.

Divider at the taps' swing
--------------------------

The ``div4`` bench drives 0.18 V peak a side, twice what the ring's taps
give. The taps' differential peak at code 16 is 0.191 V at typ and 0.193 V at
ss_cold (``ring`` bench, ``signoff sim``), 0.18 V to 0.21 V over the corners,
so 0.09 V to 0.105 V a side. At 0.09 V a side and at 80% of it (0.072 V) the
divider skips or adds edges (``div4`` bench with the amplitude changed,
scratch, typ):

.. csv-table::
   :header: "Input", "0.09 V a side", "0.072 V a side"

   "1.5 GHz", "3.38", "2.43"
   "2.5 GHz", "4.00", "4.00"
   "4 GHz", "4.00", "4.04"

With the tap loads' power-down below, 1.5 GHz gave 3.81 and 1.88, 1.8 GHz
at 0.09 V gave 4.16 and 2.1 GHz at 0.072 V no count (scratch, typ). The ring's band at
Vctrl 0.6 V reaches down to 2.07 GHz (ff_cold, code 0), so a search that
passes through the lowest codes can be miscounted. The cause is the clocking
of the first stage. Its clock devices have no tail and are biased class A
behind their coupling capacitors, so the latch current, and with it the
stage's output swing, follows the clock swing. At 2.1 GHz the first stage's
outputs swing 0.24 V at 0.072 V in against 0.43 V at 0.18 V in, and the
second stage no longer divides. Attempts on the first stage (scratch, six
points of 1.5, 2.1 and 4 GHz by 0.072 and 0.09 V):

* Reference diode 8 um, so the clock devices run at half the current
  density: no output at 0.072 V.
* Coupling capacitors 14 x 14 um: no output at 0.072 V.
* Loads 2 kohm: 1.5 and 2.1 GHz pass at 0.072 V, 4 GHz fails. 1.7 kohm:
  the same at both amplitudes.
* Second-stage loads 3 kohm: 1.5 GHz at 0.072 V still fails (2.07).
* Clock devices 20 um: 1.5 GHz at 0.072 V fails (2.86), the rest pass.
* Clock devices 18 um with 1.5 kohm loads: all six points pass at typ
  (3.996 to 3.998), but at ss_hot 4 GHz fails, at ss_cold 1.5 GHz at 0.072 V
  and 4 GHz fail, and at ff_cold 1.5 GHz and 2.1 GHz at 0.072 V fail.

No sizing of this stage holds the three frequencies at both amplitudes over
the corners. A latch whose tail current a differential clock pair steers
keeps its swing whatever the clock swing; the next entry describes the
divider built on it.

Divider stalled at ff_cold from the product's start
---------------------------------------------------

The whole circuit at ff_cold, with iref sinking exactly 50 uA, gave no
div_clk edge at codes 0 and 16 (ring at 1.97 and 2.50 GHz, ``ring`` bench)
and at the calibrated code 17 (``tuning`` bench), both ``signoff sim``; code
31 (2.94 GHz) divided. The first stage divided, with 0.23 V of differential
peak at its outputs, and the second stayed balanced at 0.015 V (scratch deck
of the whole circuit at code 16). The divider is enabled with en several ns
before the ring's swing reaches it. Unclocked, its latches settled balanced,
and the first stage's class-A clock devices gave a swing that followed the
taps' 0.09 V a side, too small to pull the second stage out. A count below
16 lowers the code, so from a start code of 16 with a step of 8 the search
ends at code 1, about 2.0 GHz at ff_cold (the logic's steps worked by hand,
not simulated).

The benches had passed for three reasons. The whole-circuit fixture sank
iref through an NMOS mirror from its own supply, which gave 52.9 uA at
ff_cold (47.1 uA at ss_cold), and at 52.9 uA the divider escaped. The
``div4`` bench drove 0.18 V a side with the clock running before enable.
The ``calibration`` bench runs only the logic's last step, where a dead
divider costs one code. Every whole-circuit bench now sinks 50 uA at iref,
and the ``div4`` bench drives 0.087 V a side (the taps' least, at ss_hot)
and 0.07 V, with its clock starting 10 ns after en. On that bench the old
divider gave too few output edges at 1.5 and 2.5 GHz at ff_cold, at 1.5 GHz
at ss_cold and at 4 GHz at ss_hot (``signoff sim``).

The divider now has a two-stage CML input amplifier and latches whose
tails a clock pair steers, all DC-coupled. From the taps to the stage-1
clock gates the gain is 3.7 to 5.5 at 1.5 GHz and 1.7 to 2.7 at 4 GHz over
the corners. Half of each CML tail comes from a second reference, (vdd -
Vgs) over rsil, so the tails fall as rsil rises and the stage-1 swing stays
within about 25% of its mean over the corners and crossings. The stage-1
hold loop's gain at the clock crossing is just above 1, so unclocked the
stage runs free at 1.4 to 2.6 GHz and never rests balanced before the taps
swing. div4_dummy copies the input amplifier and loads it with off NMOS in
place of the driver's gates. Its input capacitance at 2.5 GHz is within
2.5% of div4's at the four corners, 45 fF a side at typ as before (.ac,
scratch). A cap_cmim copy of that load missed by 5% at ss_hot.

Attempts (scratch, the ``div4`` bench at the four corners):

* Tail-steered latches with no amplifier: at ff_cold stage 1 ran free
  faster than half of 1.5 GHz, and stage 2 stayed balanced while its
  clock, through coupling capacitors, was 0.07 V a side.
* Loads of 0.83 kohm with 4 um hold pairs: hold gain 0.66 to 0.93, and the
  latches never left balance.
* Hold gain 1.65 in full hold but 0.92 at the clock crossing: at 1 to 1.5
  GHz the slow crossings of the sine left both latches half transparent,
  which erased the stored state.
* Clock gates biased at 0.98 V: the clock pairs sat in triode (0.04 V).
* Clock gates biased through a PMOS pseudo-resistor behind coupling
  capacitors: still charging 10 ns after en at ss_hot (0.27 V against
  0.70 V). Through rsil: the coupling lost 25% to 45% of the swing.
* One CML preamplifier, AC-coupled: a gain of about 1.0 at 4 GHz.
  DC-coupled at 300 uA: 1.2 to 1.4 at 4 GHz, so 4 GHz failed at ss_hot; at
  412 uA the four corners passed and ss_hot_bcs failed. Its gain at 4 GHz
  is set by its gain-bandwidth, so wider pairs or larger loads do not
  raise it. A common-mode resistor that set the preamplifier's output at
  the stage-1 bias put it 0.44 V below vdd at ss_hot and starved stage 1.
* Stage 2 with 3 um pairs: it grew from balance over 8 to 15 ns at
  ss_hot_bcs, too late for the window from 16 ns, and a larger start
  offset made it worse.
* Tails copied from ib alone: the hold gain fell below 1 at ss_hot_bcs and
  the swing was too low at ss_cold. With 38% from the second reference the
  stage-1 swing spread from 0.6 to 1.23 times its typical value.
* A converter with a 6 um tail loaded stage 2, and 4 GHz at ss_hot failed
  with ib at 45 uA.

Every ratio of the ``div4`` bench now lies within 3.9998 to 4.0000 at the
four corners (``signoff sim``), at the four crossings (``make crossings
CROSS_BENCHES=div4``), and with ib at 45 and 55 uA at ff_cold and ss_hot
(scratch). On the whole circuit div_clk
divides the running ring by 4.00 at codes 0, 16 and 31 (``ring`` bench)
and at the calibrated code (``tuning`` bench) at every corner (``signoff
sim``, each within 3.998 to 4.007). div4 draws 1.57 mA and div4_dummy 0.29
mA at typ, against 1.09 and 0.67 mA before (``div4`` bench and scratch).

Because stage 1 runs free when unclocked, a ring stopped at balance no
longer reads as a count below 16: div_clk then runs at 0.36 to 0.66 GHz
(``div4`` bench before its clock starts, scratch), 37 to 67 counts a window.
The search's stall rule still catches a divider that stops, and a stalled
ring is excluded by the ring starting at every code at every corner. This
is listed in ``signoff/pending``.

Start-up followed en's driver
-----------------------------

en carried a few pF: the start-up pull's RC (rsil into a 36 um by 36 um
cap_cmim) and the DAC's switch gates hung on the pin. Its edge, and with it
the start, followed whatever drove it. The startup bench drove en through
1 kohm from an ideal step (8.5 ns from 10% to 90%). At ss_cold, code 16,
the start was 19.6 ns that way, 24.9 ns from a kit buf_1 and 18.5 ns from a
kit buf_4 (scratch copies of the startup deck at code 16, with the divider
of that time). The datasheet gave en only as a CMOS input, so a user with a
small kit gate would have seen 25 ns against 20.

qro_top now feeds everything that en drove from an internal kit buf_16,
so the pin is one gate load of 14 fF. With en from a kit buf_1, the start
at ss_cold was 18.9 ns behind an internal buf_4, 17.5 ns behind a buf_8 and
17.0 ns behind a buf_16 (scratch, as above). The startup bench and every
whole-circuit bench that starts the ring now drive en from a kit buf_1.
Start times before and after, with the divider of the previous entry
(``startup`` bench, ``signoff sim`` at each corner, ns):

.. csv-table::
   :header: "Case", "typ", "ss_hot", "ff_cold", "ss_cold"

   "code 16, en through 1 kohm", "7.72", "24.39", "11.29", "19.36"
   "code 16, buf_16 inside, en from buf_1", "6.19", "22.78", "10.81", "16.85"
   "code 0, before", "5.89", "18.94", "13.90", "16.22"
   "code 0, after", "4.91", "17.27", "13.61", "13.71"
   "code 31, before", "10.59", "29.00", "8.21", "22.93"
   "code 31, after", "8.99", "27.91", "8.45", "20.32"
   "vbp held high, before", "7.42", "24.12", "11.65", "19.24"
   "vbp held high, after", "5.67", "22.70", "11.36", "16.70"

The analog power at typ is 18.93 mW against 18.96 mW. A slower edge on
the pin still slows the start, because the start is timed from en's
mid-rail crossing: at ss_cold, code 16, an en edge of 10 ns (10% to 90%,
straight from a ramp source) gave 18.2 ns and one of 20 ns gave 18.9 ns
(scratch). The datasheet names the driver.

I/Q error over mismatch after the divider
-----------------------------------------

After the new divider and the en buffer came in, the ``iq`` bench's 20
samples at typ gave 3.13 degrees at sample 19 (signed sigma 1.58 degrees),
so the locked row iq_error_mismatch is missed (``signoff sim`` with
``--samples 20``). ngspice draws each device's mismatch in netlist order,
and a device with mm_ok=0 takes no draw (a two-device deck showed the
second device taking the first one's draw), so devices added ahead of the
buffers give every later device another draw. The divider and its dummy
alone, with mm_ok=0 on every other device, gave a signed sigma of 0.08
degrees over seeds 1 to 20 (scratch copy of the sample folder). The miss is
therefore a new draw of the spread that the buffers and the ring core set,
1.3 to 1.6 degrees sigma, at which the worst of 20 passes 3 degrees about
half the time. No netlist order was chosen to get the earlier draw back.

I/Q error at three sigma
------------------------

Over the ``iq`` bench's 20 samples at typ the worst I/Q error was 2.72
degrees with a signed sigma of 1.37 degrees, about 4.1 degrees at three
sigma (CI signoff run). After the tap loads' power-down below, which adds
devices to the buffers and so draws other samples, the same bench gives
3.17 degrees worst (sample 19) and a signed sigma of 1.24 degrees, so
iq_error_mismatch is missed at typ (``signoff sim`` of ``iq`` with
``--samples 20``). Letting the clocks settle until 22 ns instead of 16 ns
moves sample 19 by 0.03 degrees.

The buffers' share was split in a scratch deck: 24 copies of the buffer
sharing pb, each driven through 220 ohm by the same 0.095 V peak a side at
2.5 GHz and loaded by a kit inv_4 and 20 fF, two samples of each form, with
mm_ok=0 on the buffer's own devices outside the group named. The I/Q sigma
is the delay sigma times the square root of 2, at 2.5 GHz (degrees, typ):

.. csv-table::
   :header: "Form, mismatch in", "Sample 1", "Sample 2"

   "as drawn, every device", "1.23", "1.42"
   "before the power-down, every device", "", "1.42"
   "kit gates alone", "0.94", ""
   "kit gates and first stage", "0.91", "1.03"
   "kit gates and second stage", "0.94", "1.21"
   "kit gates and feedback pairs", "0.97", ""
   "first-stage PMOS as twelve 1.25 um devices, NMOS as three, every device", "1.50", "1.30"
   "nand2_2 pairs as four nand2_1, every device", "1.23", ""
   "the same with the second stage as single-finger devices", "1.09", ""
   "a plain inverter between the second stage and the nand2, every device", "1.23", ""
   "as drawn at ss_cold, every device", "2.12", ""

With 24 copies a sigma is known to about 15%. The power-down left the
buffer's spread where it was, so its miss at typ came from the new draw and
the thin margin noted under "I/Q error, third attempt". At typ the first
stage adds only about 0.3 degrees to the kit gates' 0.94 degrees, so more
area or its devices drawn apart do not cut the spread, as the split form
shows. The kit gates, which the second stage drives with too little swing
for clean edges, and the second stage set most of it. A signed sigma within
1 degree (three sigma within 3 degrees beside the ring core's 0.33 degrees)
needs the gates' share roughly halved, and so rail-to-rail edges at their
inputs, which a third inverter stage did not give. No form was taken, and
iq_error_3sigma stands open. The I/Q error over mismatch at the slow
corners is not run in CI, because 40 more samples of the whole-circuit
transient do not fit its time; on the netlist before these changes the same
20 samples gave 3.56 degrees worst at ss_hot and 4.33 degrees at ss_cold.

CI time after the supply work
-----------------------------

CI on a clean clone of commit 2acb204 took 54 minutes on 8 cores, alone on
the machine, against 30 to 33 before (``signoff run`` of ``qro`` 53
minutes, ``ring_core`` and ``tail_dac`` 7 each beside it). The benches'
minutes summed to 332: calibration 79 (four whole-circuit transients of
about 20 minutes, which now also count div_clk over the last window),
supply 45 (new, five search points, a settled point, a 166 ns step run and
a tuning point a corner), model 35, dac 29, tuning 27, replica_step 24,
startup 20, ring 19, noise 15, iq 14 and startup_nopull 12. The planted
faults took 6 minutes after the spec check. signoff started the supply
bench 36 minutes into the run, so it ran at the end beside the faults.
The supply bench could share the tuning bench's search, and the calibration
bench's transient could end at the logic's last window; neither is done,
and ``ci_time`` stands in ``signoff/pending``.

CI time after the divider and the en buffer
-------------------------------------------

CI on a clean clone of commit c1e7802 took 45 minutes on 8 cores, alone on
the machine (``signoff run`` of ``qro`` 45 minutes, ``ring_core`` 6 and
``tail_dac`` 5 beside it), against 54 on commit 2acb204. qro's benches'
minutes summed to 277 against 332: calibration 64, supply 43, model 29,
tuning 21, dac 20, replica_step 20, ring 17, startup 16, noise 13, iq 12
and startup_nopull 10. The planted faults took 4 minutes after the spec
check. No bench was shortened for it, and ``ci_time`` stands in
``signoff/pending``.

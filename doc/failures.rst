Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.
Figures are from schematic (transistor) runs unless an entry says otherwise.

Bias
----

Core stuck near zero current
   At ss, 1.71 V and -40 C the constant-gm core settled at 0.58 uA, and on a
   slow supply ramp at ff, 1.71 V and -40 C at 0.3 % of its current. The kick
   ran from the PMOS gate into the NMOS gate and clamped the two together;
   with |Vtp| + Vtn near vdd neither side could turn on. The kick now pulls
   the PMOS gate to vss, and at L = 4 um it overshoots to 1.27 times the
   final current for about 150 ns instead of 3.5 times.

Bench passed a core that never starts
   With the start-up circuit removed the bench still printed
   ``startup_ok = 1``, because a current stuck at zero is within 90 % of its
   final value at once. Every current must now also reach half its design
   value.

Output buffer
-------------

Duty cycle at the cold slow crossing
   With P/N = 2 in every stage the duty was 48.2 % at ss, 1.71 V, -40 C: the
   cold PMOS rose in 61 ps against a 37 ps fall. Every stage now has P/N = 3
   from the delay table, with the driver at 2.7 to centre typical.

One stage trimmed alone
   Raising only the driver to P/N = 3 moved the duty to 55.8 %. Rise and
   fall asymmetry cancels only between neighbouring stages of equal ratio,
   so every stage keeps the same ratio and only the last is trimmed.

Keepers latching
   With a smaller first stage the cross-coupled keepers held the output at
   ss, -40 C above 3.4 GHz with 0.4 V of swing. The first two stages were
   widened to 4/12 and 3/9 um.

Amplitude step upset the self-bias
   A 0.6 to 0.4 V amplitude step in 20 ps shifted the self-biased input and
   dropped pulses for five cycles at ss, -40 C. A tank's amplitude moves
   slowly, so the bench ramps the amplitude over four cycles and checks that
   each duty figure has settled.

Oscillator
----------

Kvco read 20 % low in short runs
   The start-up kick left the AC-coupled varactor gates away from their DC
   level, and the gate RC of about 25 ns had not settled inside a 6 ns run.
   The bench now presets the gates where a running tank leaves them; the
   remaining error is under 5 MHz/V against runs settled for 25 ns.

Amplitude collapse at ss, code 15
   The amplitude fell to 0.26 V because 4 um bank switches gave the bank too
   low a Q. The switches are 16 um a unit.

Kvco 90 MHz/V at the bottom of the lock range at ff
   L = 0.5 um varactors went into accumulation at low vctrl under the large
   swing. The varactor uses L = 0.15 um fingers, with a second segment on a
   raised gate bias for the top of the range at ss.

vctrl capacitance from a single charge step
   One oscillator stepped on vctrl gave between -1.8 and 6.7 pF, because the
   tank's own ripple swamps the step's charge. Two identical oscillators run
   in one deck, one of them stepped, and the difference of their currents is
   integrated.

Frequency fell 4 % from -40 to 125 C at fixed vctrl
   With the band code frozen after the search, holding 3.2 GHz needed vctrl
   to move by +0.58 V (cooling) or -0.73 V (heating at ss), well outside the
   control window. Only about 1.5 % came from the varactor's C-V centre
   following |Vtp|; about half came from the constant-gm tail current, which
   rises 1.5 times over temperature and moves the tank's common mode and
   swing. The tail now takes its reference from vdd across a res_high_po
   (about 2.5 % over temperature), and the varactor gates are biased at a
   resistor drop less one replica varactor finger's gate-source voltage, so
   the bias follows |Vtp| (about +2.4 mV/K). The vctrl move is now at most
   0.15 V.

First gate-bias generator over-tracked
   Two stacked PMOS diodes from vdd followed the supply one to one, and
   local Kvco fell to 66 to 95 MHz/V at 1.89 V, 125 C. The bias is now the
   bias current times a resistor, less one replica diode.

One varactor segment too large
   130 fingers a side gave 270 MHz/V at ss, -40 C; 122 fingers keep it
   within 135 to 240 MHz/V at the crossings.

Drift tool read a false crossing
   The frequency rises again at low vctrl where the varactor accumulates, so
   interpolating over the whole sweep found a second crossing. The crossing
   is searched from the top of the sweep down.

Shorter sweep windows moved Kvco at ss
   Reading the band sweep from 2.5 to 3.5 ns moved kvco_max by -1.9 % at ss,
   and at 2.8 GHz a 1 ns window holds only two rising crossings. The sweep
   keeps its 3 to 4.5 ns window.

A zero-crossing kick reads another Kvco
   Started at a zero crossing with 65 mV a side, the tank reads steadily
   within 1 ns, but its Kvco differs from the peak kick's by up to 3.8 %.
   The two kicks leave different charge on the varactor gates and on vgb,
   which settle over tens of ns and 0.33 us. The sweep keeps the peak kick.
   The output buffer's tank run, which needs no Kvco, starts at the zero
   crossing.

Drift bench repeated the raised-bias operating point
   Ten to twelve operating-point runs a corner computed the same varactor
   bias. It is now taken once per supply and temperature.

Stored DC values did not stop gmin stepping
   At ff 42 of 48 sweep points of the oscillator bench fail dynamic gmin
   stepping and fall back to true gmin stepping, about 1.2 s each. The
   start kick puts 1.2 V across the coil, a DC short, so the operating
   point carries about 0.3 A in the coil's branch, which a .nodeset can't
   set, and stored DC values made both methods fail. The sweep instead runs
   at a 10 ps step with its frequencies corrected to a 5 ps run's reading
   (within -0.013 to +0.002 %), which cut the bench's CPU by a third at tt.

Prewarping to the true tank frequency moved the band table
   Correcting the 10 ps sweep to the tank's true frequency moved every
   reading by +0.07 to +0.11 % against the other oscillator decks, which
   pushed band 12 across the range's low end at tt and moved the nominal
   code at ff. The sweep is corrected to the 5 ps reading instead.

Drift row met on the easiest target
   The drift bench searched and held 3.2 GHz alone, whose search residual
   is small, and read 0.066 V of margin at ss. It now holds the band that
   the search picks for the output range's ends and for every target S/2 + q
   from a searched band's centre, with the search as the logic runs it. At
   ss, 1.71 V, a search at -40 C leaves 3.262 GHz on code 7 at 0.687 V, and
   heating to 125 C takes vctrl to 0.507 V, 0.043 V under the window. The row
   stays listed until the window comparator and the re-trim answer it.

Phase noise of -91 dBc/Hz at 1 MHz
   The noise budget put the oscillator at 0.96 ps at ss against its 0.6 ps
   share. The tail mirror's reference (W 2 / L 0.5) was copied 150 times
   into the tail with nothing on the mirror gate, so its flicker set the
   phase noise near 1 MHz, and the varactor's gate bias carried 67 nV/rtHz
   from its mirrors. The tail's gate now sits behind 1.5 Mohm and 3.2 pF
   (25 kHz), the reference is two equal units, and the gate bias has 150 kohm
   into each side's 5.8 pF and 3.2 pF on va. The oscillator's share is
   0.16 ps at ss, and the DC point is unchanged to every printed digit.

A larger reference diode moved the tail
   One W 4 / L 1 diode in place of W 2 / L 0.5 cut the tail from 3.15 to
   2.23 mA at tt, since it sits at another Vgs at 22 uA. Two equal units in
   parallel keep the Vgs. A multiplier on the reference resistor was
   ignored by the kit's model (it scales only mismatch), so the second unit
   is a second instance.

Longer gate-bias resistors slowed start-up
   With 200 to 300 kohm into the varactor gates they were still 22 mV off
   8 us after bias_en at ss. Charging the gates' 11.6 pF sets that time, so
   the resistors stop at 150 kohm.

Search counted on unsettled bias
   The band search began 0.8 us after bias_en, while the varactor gates
   were still charging through 150 kohm (about 230 mV low at ss) and the
   tail's 25 kHz gate filter was still creeping, so a count could read more
   than a count low and end the search one code off. The oscillator now has
   a pre-charge input, high through BIAS, and the start-up bench judges the
   frequency error over the search windows.

Pre-charge switch on the gates rectified the swing
   A switch straight from the gates to vgb rectified their 0.7 V swing and
   left the gates 88 to 126 mV high at tt. The gates are now driven through
   20 kohm and 0.2 pF taps in front of the switch.

Scaled copies of the gate bias under mismatch
   A fast scaled copy of the va and vgb chain settled quickly but left vgb
   about 12 mV rms off under mismatch (32 mV worst of 8 draws at tt).
   Buffers that copy the real va and vgb replaced it.

va behind its own capacitor
   xcva behind about 100 kohm has a 0.4 us time constant at ss, so va was
   31 mV low and the gates 51 mV low when pre fell. xcva is now switched off
   va during pre and charged from the va buffer.

Buffer sensing a loaded vgb
   With the gates hanging on vgb while the buffer sensed it, the pre-charge
   ran at half speed and the buffer's offset grew 1.7 times, up to 0.45
   counts under mismatch at ss. The gate resistors' common end is now
   separated from vgb during pre.

One-stage buffer in triode
   An lvt input pair at vgb near 0.1 V went into triode and left 3.5 to
   9 mV of offset. The buffer has two stages with a pfet_01v8 input pair.

Dividers oscillating in the start-up run
   Without a swing at their inputs the CML dividers oscillated by
   themselves, and the non-oscillating start-up run took over 4 CPU minutes
   at ff. The dividers now sit as loads in the short sensitivity runs.

Four oscillator copies drew four mismatch samples
   The sensitivity runs first placed four copies in one deck, which drew
   independent mismatch values and corrupted the sensitivities (0.45
   against 0.22 counts for the same sample). Each copy now runs in its own
   deck with the same instance order.

Summed-width oscillator stalled the band deck
   Written as single instances of their summed width with nf (the tail,
   the cross-coupled pairs, the varactor halves and the bank switches), the
   oscillator ran the output buffer's bench as before, but the pfdcp bench's
   band deck at tt no longer finished (over 4 minutes against about 2 s).
   The oscillator went back to m= fingers, so its matched pairs still share
   one mismatch draw per instance. The bias block and the follower keep
   their summed-width devices.

Doublet's fast gain not converged in the time step
   Read 50 to 100 ns after the step, the lower end's fast-to-settled ratio
   at tt was 0.94, 0.95, 0.87, 0.90 and 0.91 at steps of 5, 7.5, 10, 12.5 and
   15 ps, because the two copies drift apart by an amount that follows the
   step. Over 10 to 30 ns it reads 0.90 to 0.92. The bench now reads the fast
   gain there and ends the run at 30 ns, which also halves the doublet's CPU
   time. The gates relax over 1.4 to 2.3 us, so the earlier window reads the
   same physics: kvco_fast_ratio went from 0.838 to 0.860 at ss and from
   0.865 to 0.866 at tt.

Oscillator at a 10 ps step flipped the loop's band
   At ff codes 11 and 12 sit within 0.3 MHz of a tie for 3.2 GHz, and the
   10 ps reading, 0.015 % higher, chose code 12 and moved every loop figure.
   The loop's lock point stays at 5 ps and its settling oscillator at
   6.25 ps; the band table and the oscillator bench run at 10 ps.

Summed-width oscillator devices and the start kick
   The sweep decks started the tank with 1.2 V across the coil, which flings
   the outputs to -0.3 and +2.7 V within 17 ps at tt. The pfet pair's drain
   junctions then conduct into the well, and in one summed instance the
   kit's fixed 50 ohm body resistors, not scaled by nf, carry all 16
   fingers' current: the time step collapses. Three attempts failed: every
   matched device as one summed instance (stalls; the pfets alone, as
   nf = 16, nf = 1 or two instances of nf = 8, all stall); pfets as four
   instances of four fingers with the rest summed (runs, but the varactor's
   charge through one body network moves the tank +2000 ppm and the
   amplitude -3.3 % at tt); the varactor halves split into N instances
   (+1000 ppm at 2, +100 ppm at 16 for 1.6 times the device load, +18 ppm at
   61 for twice the analysis time). Every oscillator deck, the follower's
   included, now starts the tank at a zero crossing on its orbit (65 mV
   either side of 0.95 V), which moved the vco bench's figures at tt by at
   most 250 ppm. The tail, both cross-coupled pairs, the reference and the
   bank switches are then single instances of their summed width, and each
   varactor half is four instances of 30 or 31 fingers. One instance a
   varactor half moved the tank +0.9 % and the amplitude -6.3 % (code 0,
   0.55 V, tt) through its single body network; two, four, eight and
   sixteen gave +0.4, +0.18, +0.08 and +0.03 %. The summed devices cost
   about 5 % more instructions in the sweep decks and 14 % in the doublet's.

Divider chain
-------------

Second divider collapsed at ss, 3.6 GHz
   Fed from a resistor stand-in, the bias current fell to about 30 uA at ss
   and the second stage's latches fell into their balanced state. The bench
   uses the real bias block (42 uA at ss), and the clock inputs are biased at
   0.7 vdd to keep 0.3 V across the tails.

Second divider lost its state at ff, 125 C, 1.71 V
   The hold latch's loop gain fell below one with partial clock steering. The
   hold pair went from 8 to 12 um.

Divider input capacitance 53 fF
   Widening the clock pairs to 32 um put two clock gates on each tank side.
   The clock pairs are back at 12 um, with the wider hold pair kept.

Divider check counted from a scrambled chain
   With the tank kicked at a zero crossing and the counter preset, div fell
   at 0.15 ns and then 6 to 12 ns later. The cml2cmos coupling capacitors
   start about 0.25 V off their running charge, so clk8 skips edges for the
   first 4 to 5 ns. The check counts one whole div period from div's first
   edge of either direction after 6 ns.

Noiseless runs stay balanced
   A CML divider with no noise or mismatch never leaves its balanced state.
   Benches preset the master latches off balance with an ``.ic``.

cml2cmos slow at ss, -40 C
   The 0.6 um self-biased inverters took 451 ps. They are 1 um now (379 ps).

Detector, pump and op amp
-------------------------

Reset asymmetry from a single NAND4 stack
   The lagging input landed at a different stack position than the leading
   one, which gave 3.3 ps of asymmetry and a gain error of +12.5/-7.7 ps. The
   reset gate is built from two mirrored stacks.

Outputs ending apart
   A lagging pulse was still rising when reset came, so the outputs ended
   about 7 ps apart. The output taper was made stronger.

Reset on-time 268 ps at ss
   Above the 250 ps allowed. The NAND3 PMOS is doubled and the last delay
   inverter enlarged (236 ps at ss).

Detector bench read a 1 ns lead as 9 ns
   At ss, seed 2, the detector powered up with UP set. The bench now starts
   with coincident edges and fails on any pulse longer than half a period.

Pump current 46.6 uA
   The reference diode's Vds differs from the mirrors'. The diode is 5.6 um
   against 6 um in the mirrors.

Clamp leakage
   The first low clamp (0.3 V threshold, four times its replica) leaked 80 to
   340 nA at 0.55 to 0.6 V. It now acts at 0.15 V with twice the replica.
   Note that it no longer holds vctrl inside the window when UP sticks.

Op amp tracking at the crossings
   With a 2 um native input pair the error reached 5.1 mV at ss, -40 C and
   9 mV at ff, 125 C (gain about 125). A 1 um pair with L = 0.75 um in the
   mirror and output stage brings it to 3.7 mV.

Net charge of the reset overlap
   With 10 um sourcing switches and equal buffer currents the overlap left
   -3.4 fC (68 ps) at tt, because cmlbuf_n's outputs are slower. The
   sourcing switches are 5 um and the buffers run at 180 and 120 uA.

Sourcing current drooping at ff
   The L = 0.15 um PMOS switches let the tail rise with out, so the current
   fell 3 to 5 %. The sourcing pair's low gate level is vdd - 1.5 V.

Static phase error of +50 to +60 ps at tt
   The first closed loops settled with div 50 to 60 ps behind ref. cmlbuf_p
   had a 70 ps time constant and a 0.8 V swing, so the sinking pair's tail
   sagged for the whole reset pulse and the pump sank about 3 fC short a
   cycle. cmlbuf_p now runs 360 uA into about 1.2 kohm with a 0.43 V swing
   (about 20 ps). The error is now -11 to +29 ps over the corners.

Faster sourcing buffer made it worse
   Doubling cmlbuf_n's current made the pump source longer (+47 ps). It
   keeps 180 uA, with a smaller swing.

Tail charge sharing
   At every switching edge both pump tails dip and refill from dump. The
   sinking tail lost about 1 fC a cycle more than the sourcing one. About
   150 fF of MIM on the sourcing tail makes the two losses equal.

Diode load in cmlbuf_n leaked into vctrl
   A diode-connected PMOS load, meant to make the sourcing levels follow the
   corners, left the off sourcing switch leaking 51 nA into vctrl at ss
   (+12 ps). The loads are resistors again, with the high level at
   vdd - 0.62 V.

Wider sourcing switches starved their tail
   A wider or 0.18 um sourcing pair raised the tail node at ff until the
   tail had 0.22 V of headroom and its current collapsed during the pulse
   (-20 ps). Reverted.

Negative vctrl capacitance under mismatch
   The pfdcp bench measured the oscillator's capacitance on vctrl by
   comparing two copies of the oscillator, one of them stepped. Under
   mismatch the two copies differ, so two samples read -0.06 pF, the
   behavioural oscillator became unstable and the run stopped with a time
   step too small. The oscillator is now characterised without mismatch,
   since a sample's mismatch is meant for the detector-pump cell, and the
   bench fails on a capacitance that is not positive.

Capacitance on vtune read -0.51 pF and 2.48 pF
   With the feed resistor gone, the tank's current at twice its frequency
   reaches the stepping source directly. The stepped and flat copies drift
   apart in phase, so the charge integrated to a fixed end time carries a
   growing ripple. The measurement now averages the running charge over 2
   to 4 ns after a 1.5 ns step, which gives 0.93 to 1.21 pF.

Phase integrator on a capacitor moved the phase error
   A capacitor in place of the XSPICE integrator in the behavioural
   oscillator moved the static phase error by 5 to 14 ps. The cause was not
   the integrator: ngspice forces trtol to 1 for a deck with XSPICE devices,
   and the capacitor deck ran at the default 7, where the per-cycle offsets
   jitter by 0.5 ps and wander by 4 ps. At the same trtol the two integrators
   agree within 0.07 ps, so the bench now keeps the phase on a capacitor and
   runs its loop and balance decks at trtol 1.5.

Static phase error followed the wait after pump enable
   At ss the phase error was 31.9 ps after a 100 ns wait and 30.0 ps after
   400 ns, because dump needs about 300 ns to settle its last millivolt. A
   350 ns wait with the oscillator paused cost little CPU. The pump is now on
   from the operating point, with the detector's latches preset to reset, and
   the wait is 10 ns.

Op amp offset set the static phase error's spread
   Under mismatch the top of the lock range at ss read 11 to 91 ps while the
   pump's currents matched within 4 %. The op amp's W 1 / L 0.9 native pair
   left dump 23 mV rms off vctrl (up to 46 mV), and at the top of the range
   the sourcing switch is in triode, so sp and its reservoir follow dump at
   1.25 ps per mV (0.34 ps per mV at the bottom). Each side of the pair is
   now a stack of four W 8 / L 0.9 native devices, 5 mV rms, and the worst
   ss sample reads 53 ps. Taking the reservoir out halves the sensitivity but
   moves the nominal error to +53 ps, so it stays.

m= on a kit device shares one mismatch draw
   A W 4 pair with m=4 cut the offset only as the single device's area would.
   The kit draws one value per instance and scales it by the drawn area
   without the multiplier, so the copies share one draw. Matching area comes
   from w and from separate instances.

A wider op amp pair lost the top of its range
   A W 16 pair, or four W 8 segments with m=2, tracked with 13 and 5.1 mV of
   error at vdd - 0.45 V, ss and -40 C, where the mirror's 0.71 V drop left
   the pair about 0.08 V. Four W 8 segments keep 0.11 V and track within
   3.5 mV.

The op amp's input no longer fits R, C1 and C2
   The larger pair puts about 30 fF on vctrl that the op amp's own loop
   bootstraps, so it fades below the loop's unity gain and turns into a
   negative conductance towards it. The filter's fit missed by 2.1 to 2.6 %
   at 10 MHz. The fit and the model now carry that capacitance behind a
   single pole (27 to 40 fF, 15 to 28 MHz over the corners), and the fit
   error is under 0.04 %.

Balance runs don't predict the settled offset
   With C1 held, the balance landed 2 to 12 ps above the settled offset at
   the top of the lock range at ss, and half the locks there needed a second,
   100-cycle run. vctrl was still settling with R C2 (13 ns) inside the
   windows, and the pump's current follows vctrl by 4 to 8 nA/mV. Each
   cycle's current is now corrected for the charge that C2 gained, fitted
   on offset and vctrl, and read where vctrl equals C1, and a coarse run
   centres the fine one. No lock of the ss samples needs the second run.

Looser tolerances moved the answer
   reltol at 2e-3 saved 20 % of the iterations but moved the balance by
   1.8 ps, and bypass made the lock wander by 0.3 ps. Both stay at their
   defaults.

Static phase error depends on the start
   At the top of the lock range at ss, a lock started 8 ps high ended 1.6 ps
   below one started 2 ps high, and both passed the drift check (1 ps over
   20 cycles). A mode of some microseconds and a few ps is still open there.

Settling glitches were the time step
   The loop bench's settling run showed one-cycle jumps of 60 to 140 ps
   while div led ref by 30 to 170 ps, and one mismatch sample at ff never
   settled (its phase error moved 161 ps over the last 20 cycles). div's
   edges come from a behavioural source whose steepness the step control
   doesn't see, so a step of up to 1 ns could cross one and land its
   crossing tens of ps off. It was not the charge tolerance: at chgtol 1e-15
   the jumps moved to other cycles. At a 50 ps maximum step the settling run
   at tt is smooth, at 100 ps it stays within 2.4 ps of that, and at 200 ps
   it still jumps by 9 ps. Step marks (source corners) 0.25 and 0.6 ns
   either side of ref's falling edges fixed the jumps, and the ff sample
   settles at -31.2 ps.

Detector set on div's rising edge
   With marks on the falling edges only, a later settling run at tt took a
   128 ps step across one of div's rising edges. The detector's latches saw
   a 1 V jump in one step, DN was set 5 ns early, and vctrl rose by 0.5 V
   (the phase error swung to +285 ps). Every edge of ref, rising and
   falling, now gets the marks. The settling run then follows the 50 ps
   step run (undershoot to -129 ps at tt) for 136 CPU s against 141 s
   without marks.

Pump charge wandered at the default charge tolerance
   Swept with vctrl held, the pump's charge per cycle against phase offset
   wandered by up to 2 fC (40 ps) at ngspice's default chgtol of 10 fC. At
   1 fC it stays within 0.33 fC of a run at 0.01 fC. At the lock point the
   static phase error moved by under 0.4 ps (tt 3.31 to 3.48 ps, ss sample
   11 91.3 to 91.7 ps) for 40 to 75 % more CPU, so the benches keep the
   default.

Lock scatter of 1 to 2 ps between equal decks
   At ff sample 7, moving the reference edges by 0.04 ps moved the locked
   static phase error from -73.99 to -75.67 ps, through a different
   balance run; Kvco, the lock's start and the saved vectors each moved it
   by under 0.05 ps. Figures from a changed deck can therefore differ by 1
   to 2 ps. Finer steps at the behavioural div edges would cut it at a CPU
   cost, and this is still open.

Shortcuts that moved the static phase error
   To cut the pfdcp bench's CPU, a 0.5 ns reference rise took 5 % more
   iterations, a coarse balance with vctrl held by a source landed 8 to
   22 ps from the held-C1 balance, a 24-cycle lock sent ff sample 7 into its
   retry, two fine offsets started tt sample 5 1.3 ps off, and looser
   reltol or device bypass moved spe by 0.5 to 0.7 ps. All were reverted.
   The oscillator's decks run at a prewarped 10 ps step, both lock ends'
   balances share decks, and the search starts from the codes that hold
   3.2 GHz, which leaves every figure within 0.2 ps on the runs compared.

Loop gain taken from the pump current
   The model set the loop's gain with the weaker of the two pump currents,
   as if the detector's lagging pulse moved exactly with the offset. The
   extracted cell's charge per cycle falls 1.77 to 2.0 times as fast as its
   pump current within about 100 ps of lock (89.5 uA at tt, 79.4 at ss,
   125.9 at ff), because a 20 ps move of div lengthens UP by about 14 ps and
   shortens DN by about 13 ps, and the CML buffers' pulses are not fully
   formed at the locked on-time. Beyond that the charge follows the
   current again. With the slope in the model the 56.9 kohm, 7.7 pF filter
   gave 2.52 to 4.85 MHz and 38.9 deg at ss. The model bench now measures
   the slope at each corner, the loop gain and the behavioural pump carry
   it, and the filter went to 28.4 kohm and 13.5 pF: 1.36 to 2.78 MHz and
   at least 60.7 deg. The model's gap to the transistors on the 1 ns step
   fell from 5.8 to 12 % to 2.1 to 5.2 %, since the end of that response
   lies inside the raised zone. The larger C1 leaves vtune 14 mV short when
   pre falls at ss, and the start-up bench's worst count window went from
   0.028 to 0.053 count, against 0.25.

pfdcp locks unsettled on the slower loop
   With the filter set on the cell's slope, the CI run of 8e8edcd sent 24
   of 76 pfdcp locks into their retry, and tt sample 8 still moved 1.045 ps
   over its last 12 cycles at the low end. The locks start 1 to 2 ps off
   their settled offset, and the loop now settles with a time constant of
   6 to 10 reference cycles, where eight settling cycles had sufficed at 4
   to 5 MHz. The locks now run 28 cycles and read the last 12.

A recovered Newton start read as a failed deck
   In the same run the pump deck of ff sample 8 stopped the bench: its first
   operating point's plain Newton start threw a window resistor's body
   source out of range, and ngspice printed an error before it converged
   by gmin stepping to the same point. The deck now starts its operating
   point with gmin stepping (noopiter), which gives the same currents to
   all printed digits without the error.

Follower
--------

Five-transistor follower lost its gain
   The first cut had a gain of 0.93 and a 50 mV error at 0.5 V at tt. In
   unity gain the output-side native device has its drain on its own gate,
   so Vds equals Vgs, about 0.1 V, and gm/gds is about 13 with no room for a
   cascode. A folded cascode puts the pair's drains near vdd.

Current-mirror OTA too noisy
   That alternative gave 30 nV/rtHz at ss and 10 MHz for 80 uA: three
   mirrors added their noise and the loads sat in weak inversion for
   headroom. The folded cascode gives about 18 nV/rtHz at the same current.

Folding sources in triode
   The -3 dB frequency at ss was 24 to 30 MHz and moved with the cascode
   bias, because vcp left the sources only 0.18 to 0.2 V and the pair's
   signal current was lost in them. A narrow vcp diode and 20 um cascodes
   give the sources 0.3 V and the bandwidth 42 MHz.

Noise hump near 30 MHz
   The follower's own noise rose to 22 nV/rtHz at ss: a w 2, L 4 output
   mirror's pole stopped the tail and bias noise from cancelling. At w 1,
   L 2 it is 16 nV/rtHz.

Bench read the wrong noise plot and a zero input capacitance
   After three AC runs ngspice names the spectra noise3, so ``setplot
   noise1`` failed; the deck uses ``setplot previous``. ``wrdata`` of a
   complex vector writes two columns of one name and the reader kept the
   imaginary one, so Cin read 0; the deck divides by ``real(frequency)``.

Hold divider
------------

Transmission gate resistance at ss, -40 C
   With a plain nfet the gate was 11.3 kohm against 10 kohm. It uses an lvt
   nfet.

Closed loop
-----------

Detector started a period off
   The first transistor loop ran vctrl to the rail. Before the reference
   moved, the divided clock's edges had left the detector with DN set, so
   it paired each div edge with the next ref edge and read a 1 ns lead as a
   9 ns lag. The benches now give the reference one clearing edge after a
   div edge before the pump is enabled.

Loop bench too slow
   A 5 ps step limit made 3 us of the whole transistor loop cost about
   26 CPU minutes. The limit is now 50 steps a tank cycle (6.25 ps), and the
   settling time 1.5 us, which the behavioural loop showed to be enough for
   a few ps of residue; the run at tt takes about 18 CPU minutes.

pfdcp bench ran at the step of its source
   ``tran 5p`` also caps the step at 5 ps in ngspice, so each lock run wrote
   600,000 points. The step cap is 50 ps; the edges are resolved by the step
   control.

pfdcp bench still moving after 2 us
   Started 1 ns out, twelve of the 39 runs still moved by more than 1 ps
   over their last 20 cycles. The pump also needs about 100 ns to come up
   from disable. The bench now enables the pump ten cycles before the
   comparison starts, and starts the lock from the offset at which the
   pump's average current is zero with vctrl held; a short run from a 1 ns
   lead gives the sign of the correction.

Oscillator kicked too hard in the loop bench
   The loop ended 46 to 71 ps behind ref with vctrl still falling about
   20 mV/us. The +-0.5 V start on the tank put about 0.3 A into the coil,
   the tank swung 5 V for the first half nanosecond, and the charge left on
   the varactor gates drained for microseconds. The 6 ns lock-point runs also
   read the frequency before it had settled. The bench now kicks the tank by
   +-65 mV, presets the varactor bias nodes, vtune and the tank from a 40 ns
   settled run behind the real follower, and corrects vctrl once from that
   run's frequency. At tt the loop then ends 1.7 ps from ref.

Loop's free run cut to one div edge
   To save CPU time the loop bench's free run stopped at 12 ns, after div's
   first falling edge, and ref's lead cycles followed that edge a nominal
   period apart. The first div period after the start is 0.33 % long at tt
   and ss, so the phase ran 30 ps off before the compared edge, and at ss
   vctrl ended 1.9 to 3.7 mV higher although ref led by 50 ps:
   loop_correction read 0 in the CI runs of 6b94e2c (ten cycles at 10 ps,
   presets moved by the step's frequency loss) and 4ec94af (6.25 ps). The
   free run finds two div edges again, and the cycles stay at 6.25 ps; the
   10 ps step was not tried again with two edges.

Bypass stalled the oscillator's decks and moved the pfdcp locks
   With ngspice's bypass on every deck (signoff/pll.toml's [spice]
   options), the oscillator's sweep at tt took 17 % less CPU time within
   22 ppm, but at ss and ff the vco bench's sweep and divider check and the
   pfdcp bench's band deck ran for 12 to 16 CPU minutes in place of one or
   two (CI run of ed79eac, stopped). Kept in the pfdcp decks alone, which
   hold no LC tank, it took 28 % off a lock at ss and ff by hand, but in the
   CI run of 4ec94af eight of 39 pfdcp runs still drifted by more than 1 ps
   over their 12 read cycles after a retry. Bypass is off again.

Varactor gate common mode settles over a microsecond
   At tt the phase was flat to under 1 ps peak to peak 1.1 us after the
   step, yet vctrl kept falling by about 6 mV/us. The gates' common mode
   settles with about 1 us, not the 0.33 us first estimated, and the 40 ns
   snapshot leaves it about 15 mV off. Open; a shooting preset (two short
   runs interpolated to zero drift) is the likely fix.

Bandwidth under the row with the gates' doublet
   The varactor gates are AC-coupled to the tank and held at vgb through
   150 kohm, so a step on vtune first couples 10 to 15 % of itself onto the
   gates, which leak back with 1.4 to 2.3 us. Near the crossover the loop
   therefore sees 0.84 to 0.87 of the settled Kvco. With that doublet in the
   loop gain, bw_low read 1.136 MHz at ff and 98 MHz (code 14, vctrl
   0.645 V, Kvco -95.5 MHz/V, share 0.123). R went from 47.4 to 56.9 kohm at
   the same width, so the bias block's pump reference still tracks it, and
   bw_low came back to 1.285 MHz.

Margin at ss after R went up
   With the larger R the crossover at code 5 (Kvco -228.7 MHz/V, ss, 98 MHz)
   moved toward the R C2 pole and the follower's 22 MHz pole, and the margin
   fell to 52.7 deg. C2 as drawn went from 0.19 to 0.13 pF (0.24 to 0.28 pF
   on vctrl with the pump, op amp and follower), and the least margin is
   55.7 deg.

Doublet measurement on a free-running copy
   A 20 ps step made the frequency wander by MHz, so the doublet runs at
   10 ps. A strong servo on the gates' mean (3 mS, 0.5 ns low-pass) shifted
   its copy by about 0.5 MHz and hid the fast step; it is now 1 mS behind two
   1 ns stages, and both copies are released together. Copies held at other
   vtune levels through the release drifted 5 % apart, so the settled gain
   comes from a pair of its own. A share estimated from the vtune
   capacitance (Cvt/2Ccc) read 0.096 against 0.11 measured, so the function
   measures frequency.

Whole transistor loop can't settle within its CPU limit
   After a 1 ns step the loop's own pole-zero tail (R C1 = 365 ns) needs
   1.2 to 1.45 us more before vctrl's slope over 32 cycles falls under
   1 mV/us, and the whole deck runs at 1.3 to 1.8 CPU s per ns. A corner
   would cost 35 to 50 CPU minutes (tt: 2786 s for a 1.3 us settle, slope
   still -5.6 mV/us). The loop bench therefore uses the specification's two
   runs: a settling run of the transistor detector-pump cell, filter and
   follower on the behavioural oscillator and dividers, and ten reference
   cycles on the whole transistor deck started in lock.

divq read half a period late
   The loop bench printed a divq lag of 0.49 of div's period. divq falls
   twice in each div period and the measurement averaged both falls. It now
   takes the first fall of divq after each fall of div, which gives 0.24.

ref crossed half an edge late before the step
   The loop's start began ref's 50 ps ramp at div's mid-swing time, so ref
   crossed 25 ps late, the -26 ps seen before the step at tt. The start
   now subtracts half an edge, as the pfdcp bench does.

Pump enable hid the correction
   Turning the pump on during the ten transistor cycles pulled vctrl down
   by 30 mV for about 30 ns at tt, so with ref 50 ps ahead vctrl still rose.
   The pump is now on from the operating point.

Detector started with DN set
   With the pump on from the operating point, the detector's latch came up
   with DN set while div was low and drove vctrl about 115 mV before div's
   first edge. Initial conditions now put the latch in reset according to
   div's level at the start; the offset before the step is 1.4 to 2.1 ps.

Model started off its own lock point
   The model was given the transistors' lock vctrl but locks elsewhere
   (0.8316 V against 0.8905 V at ss), so its div drifted before the step.
   The bench starts the model at its own lock vctrl from its band table.

First edge swallowed after the operating point
   The operating point leaves the detector's NAND stacks near 0 V, where a
   running detector holds them at 0.6 to 1.1 V. The first reset then fired
   about 10 ps early and swallowed the first DN pulse at ss, each lock began
   with an 8 mV kick on vctrl, and a quarter of the ss lock ends needed the
   40-cycle retry. The lock decks now start those nodes where the fine
   balance run leaves them 1 ns before its last div edge, and no lock end
   of nine runs retried (pfdcp bench, tt, ss and ff, nominal and two samples).

Every deck's operating point in gmin stepping
   Each of the pfdcp bench's eleven operating points took about 400
   iterations and 1.2 to 1.5 CPU s. The pump deck now writes its operating
   point and the balance and lock decks take it as .nodeset, and the gain
   deck starts from the band deck's. With the fix above a run fell from about
   93 to 63 CPU s.

A 24-cycle lock is too short
   With 24 lock cycles, a tt sample's low end started 1.0 ps off and still
   moved 0.96 ps over its last 20 cycles, on the slow tail of C1. The lock
   stays at 28 cycles.

Drawn detector-pump cell
------------------------

Implant notches between devices
   Each device drew its own nsdm or psdm, which left 0.15 to 0.25 um slots
   between neighbours of unequal width (nsdm.1 and psdm.1 in KLayout's deck).
   One implant rectangle now covers each row.

Source strap against the drain strips
   A row's source strap came within met1.2 of the drain strips of W 2
   devices, which reach 0.045 um below the diffusion. The strap now sits
   0.15 um below the lowest strip of its row.

Resistor implant against a guard ring
   psdm.1 failed at 0.245 um between a precision resistor's implant and a
   ring's. Resistor poly now keeps 0.65 um from any ring tap.

Wide met1 at the cell's rails
   Supply straps merged with the blocks' 1.5 um rails into met1 wider than
   3 um, which needs 0.28 um of space (met1.3b). The straps are 2.5 um wide,
   1 um off the rails, and joined to them by ties.

Op amp inputs shorted
   LVS found inp and inn joined, because their pins sat on gate buses 0.6 um
   apart. The buses are now 0.75 um apart. A gate stub started at the centre
   of a two-finger device's bar, which is its drain strip, and shorted n2 to
   out; stubs now start on a finger.

MIM top plate left open
   The met4 connector began at the capm edge while the plate's met4 was inset
   by 0.1 um, so the two never met. The connector now starts 1 um inside.

Clamp resistor read 5 % high
   xrc was drawn as four 7.5 um pieces. LVS merged them, but the extracted
   netlist kept four instances, and the kit's model adds its end resistance
   once for each. It is now one straight 30 um resistor.

Extraction slowed the detector's reset
   On the extracted cell the pump stayed on for 356 ps at ss against 240 ps
   on the schematic, and the detector's delay grew by 160 ps. The static
   phase error at the top of the lock range at ss went from 30 to 51 ps, and
   one ss mismatch sample read 89 ps, over the specification's 80. Swapping
   one block at a time into the extracted netlist showed the detector's
   wiring as the cause (+20 ps), against -16 ps from the pump's. The reset
   chain now has two stages instead of four: on for 260 ps at ss, 35.5 ps
   at the top of the lock range, and 58 ps for the worst ss sample.

The pump's planted slip no longer reached the benches
   The circuit fault that must move a row of the model was a missing finger
   in blocks/cp.sp. Once the cell was drawn, every bench simulated its
   extraction, and signoff refused the run because the extraction no longer
   matched the patched schematic, which is an error and no catch. That slip
   now sits in the bias block (four of the five units of the pump's bias
   copy), which is still a schematic, and the drawn cell's own slip is
   caught by its LVS.

Extracted runs three times slower
   Magic writes every finger and every mirror unit as its own device, so the
   detector-pump cell held 293 transistors against 129 instances in the
   schematic, and a pfdcp run took 2.5 to 5 times as long. tools/merge_fingers.py
   joins parallel fingers on the same nets into one instance. It gave the
   same balance to 0.01 ps on the cell's own bench at a third of the time.
   The loop's benches simulate that netlist.

Merged fingers carried one finger's mismatch
   The first merge wrote each group as one finger's width with m. The kit
   draws one mismatch value per instance and scales it by w and l without m,
   so every merged device carried the sigma of a single finger, about the
   square root of the finger count too large, and the pump's m=2 mirrors in
   the schematic did the same. The merge now writes one instance of the
   summed width, areas and perimeters, and the schematics' multi-finger
   devices are single instances of their summed width. Over 120 seeds at tt
   the merged and unmerged extractions give up and down current sigmas
   within 13 and 15 % of each other, and their difference within 3 %.

Summed width alone changed the currents
   One w=48 instance fell into another model bin than its 4.8 um fingers and
   drew 22 % less current (pfet, l 0.75), and an nfet at l 0.15 drew 14 %
   more. The merged instance now also carries nf, the finger count, which
   keeps the bin and matches the fingers to within 1e-6. LVS ignores nf.

Sourcing pair's balance followed its wiring
   The drawn cell's static phase error moved by 21 to 44 ps from the
   schematic's. Removing the sinking pair's wiring (9.7 fF) moved the balance
   by 0.1 ps, but removing the sourcing pair's (11.2 fF) moved it by 57 ps,
   about 5 ps per fF. The cause was cmlbuf_n's 5.4 kohm loads, whose slow
   edges keep both sourcing switches on. cmlbuf_n now runs at 360 uA with
   half the load and level-shift resistance, and it is placed above
   cmlbuf_p beside the pump's sourcing inputs, with the detector's down half
   on top and the sourcing switches at the left end of their row. The
   sourcing wiring fell to 8.6 fF and its sensitivity to about 2 ps per fF,
   and the pairs' skew from 18 to 21 ps to 0.1 to 2 ps.

Spacing slip in cmlbuf_n
   A met1 spacing error between the vdd via and the new pair's strip was
   fixed by moving the via 0.2 um toward the level shift.

Reset wiring stretched the drawn on-time
   About 33 fF of drawn wiring on the detector's reset nets, driven by
   unit-size stacks, kept the extracted pairs on 95 ps longer than the
   schematic's at ss and 60 ps at ff. With the outputs' coupling below, it
   put the static phase error 16 ps over the schematic's at the top of the
   lock range at ss and 12 ps under at ff. The reset stacks went from 1.68
   to 2.52 um (nfet) and 2.1 to 4.2 um (pfet), and the delay chain's first
   and last stages were widened, which cut the added on-time to 54 ps at ss
   and 39 ps at ff within the same rows of the layout.

Complementary outputs coupled
   up and upb (3.25 fF) and dn and dnb (2.95 fF) ran on adjacent lanes and,
   inside cmlbuf_p, on input lines 0.35 um apart. They switch against each
   other, so each fF between them moved the balance by about 3.5 ps. The
   lanes are now three pitches apart and cmlbuf_p's inputs 1.35 um apart.
   Spreading cmlbuf_n's inputs the same way shorted one of them to vss in
   LVS, so it keeps its old spacing.

Faster reset gave runt pulses
   A netlist trial with the chain's first pfet at 8.4 um gave 20 to 40 ps
   runt pulses on both the schematic and the extraction, a dead zone, so
   the reset is not made faster. The schematic's on-time at ff is now 72 ps,
   and the cell bench's charge slope there reads 190 uA against 50 uA
   because pulses near zero offset do not fully form.

Cell bench on the merged extraction broke the build
   Naming the merged netlist as the drawn cell's extraction in
   signoff/pfdcp.toml halved the cell bench's CPU time (39 against 92 s a
   corner) with figures within 0.4 ps, but make layout's extract step then
   asks for that file before the merge can write it, and a clean build
   failed. The netlist is now a variable of signoff/pfdcp.toml, which make
   layout empties for the extract step (Magic's netlist, then the merge),
   and the sign-off run takes the merged one: 45 against 97 CPU s at tt,
   balance within 0.2 ps.

Monitors
--------

Offset of a latch fed straight from the StrongARM
   An SR latch on the StrongARM's outputs loaded them unequally with its
   state and gave the comparator 13 to 20 mV of offset. Inverters now buffer
   both outputs into a NOR latch.

Standard-Vt comparator pair at 0.58 V
   With nfet_01v8 inputs the comparator made no decision at a common mode of
   0.58 V at ss and ff, -40 C. The pair is nfet_01v8_lvt, W 20 L 0.5 with a
   4 um latch, which gives a 3-sigma offset of 9.3 mV at ss and 0.99 V (40
   samples) and 48.8 uW at ff. At 1.25 V of common mode the offset is 11.65
   mV, but neither monitor decides there: the duty monitor's inputs sit near
   0.41 and 0.58 vdd and the window's near 0.51 vdd.

Comparator tail biased from ib
   A tail current mirrored from ib left no decision at 0.58 V, ss, -40 C.
   The comparator is fully dynamic and its ib is unused.

One average shared by both comparators
   A common average node took both comparators' kicks of about 40 fC, and
   the lower trip landed at 0.804 V against a 0.756 V tap, 2.7 % of duty
   high at tt. Each comparator input now has its own network (40 kohm into
   250 fF, then 10 kohm into 500 fF), and each tap a ladder of its own with
   the same Thevenin resistance and load, so the kicks cancel. A shared
   ladder also left the lower tap 0.3 % off for 300 ns after start-up.

Average of real edges below duty times vdd
   The output buffer's edges put the average of clk_out under duty times vdd
   by 0.65 to 0.88 % at 42 % and 0.35 to 0.67 % at 58 % over ss, tt and ff,
   against the 0.3 % budgeted. The taps sit at 0.4118 and 0.575 vdd to match,
   which leaves the trips within about 0.2 % of 42 and 58 % at the corners.
   They follow the buffer's edges and must move with them.

Monitor bench on a ramp
   A plain duty ramp cost 70 CPU s a run with the bias block in the deck,
   and a ramp stepped coarsely enough to be cheap added 0.2 to 0.3 % to the
   clock's average. The bench servoes the duty onto each trip and reads the
   trip on the filters' outputs, averaged over a ref cycle, then maps that
   level to duty of clk in a short fine-step run of the buffer's last stages.
   Without lead the servo overshot by 0.77 % at an ss sample and never came
   back; a 30 ns lead fixed it.

Window's lower divider reversed
   The lower divider's resistors were swapped, so vc_lo never set. They are
   now three units on the vtune side, as drawn in the header.

Window's kicks moved its trips
   One tap with 400 fF against 200 fF on the signal inputs took unequal
   kicks from the comparators, which moved the trips by tens of millivolts.
   Each comparator now has a tap of its own with the same capacitance as its
   partner input, and the thresholds sit within 1.2 mV.

Window's kickback spur at ff
   With a 0.2 pF filter capacitor the comparators' kicks left -81.5 dBc of
   spur on vtune at ff. At 0.4 pF it is -88.4 dBc (vcwin bench, ff).

Window bench at 49 CPU s
   Slow ramps across the filter's lag, a DC sweep that fell to gmin stepping
   at every point and 23 unit resistors made the first bench take 49 CPU s.
   Each ramp now starts from its own operating point, the trip is read at
   the comparator inputs and mapped to vtune through two operating points,
   and nine long resistors replace the units: 16 to 21 CPU s a corner.

Noise budget
------------

A kick's phase kept drifting
   After each charge kick the phase drifted by about 3 fs/ns for several
   ns, because the amplitude's recovery and the follower's hold on vtune
   turn a kick into a slow frequency shift. Each kick is now fitted as a
   step plus one shared exponential, rather than spaced 15 ns apart.

Kicked copies far apart in phase
   Two copies of the oscillator on one time grid showed 2 to 3 fs jumps that
   grew with their phase offset, since their divider and buffer edges met
   different truncation errors. The kicks now alternate in sign, so the
   offset stays small. A crossing inside the 10 ps kick pulse was also
   counted before the kick; the excluded window now starts a pulse width
   earlier.

Latch at the operating point
   With ref held low the detector's latch could settle in either state at
   the operating point, and the pump was off. Its outputs are now held by
   sources, and each state is checked from the pairs' voltages.

Pre-charge devices outside every noise source
   The noise budget stops when a device of the oscillator falls in none of
   its sources, so the jitter bench failed at ss in the first CI run after
   the pre-charge went in (xvco.xa1). The tail switch now counts in the
   tail and the other pre-charge devices with the gate bias, where only the
   gate taps and the switch in series with the gate resistors carry noise in
   lock. The estimate at ss is 0.678 ps.

Pump noise counted twice
   With one pair on at a time, the reference diode's noise, which the
   sinking and sourcing tails carry with opposite signs, added instead of
   cancelling (0.47 ps at tt). The pump is now read with both pairs on, as
   in lock (0.26 ps).

Feedthrough folded down
   The CML buffers' held-node currents rise with frequency through their
   capacitance, and folding them down from the GHz harmonics gave 0.27 ps.
   Each density now folds at the lowest value it has had up to there
   (0.007 ps).

Bias counted twice
   The bias block's path through the varactor's gate bias was read both in
   the oscillator's budget and as v(vtune, gbp). The bias share now reads
   v(vtune) alone.

Measurements
------------

Frequency read high against an ngspice reference
   A 3.2 GHz clock through an RC read 2 ppm high, because the RC's start-up
   transient was inside the window. The check now starts after 0.5 ns.

Crossover phase not anchored
   A loop whose phase starts at -270 degrees (type III) was reported with a
   margin 360 degrees off, and no test caught it because every test loop
   started between -360 and 0 degrees. A type-III case was added and the
   phase is unwrapped from the first point.

ngspice's compose read a value list as one expression
   Moving the noise bench's frozen-crossing deck into a plain file, the
   probe levels went into compose as "-1 -1", which ngspice reads as -2: the
   deck printed 43 probe currents where 30 were expected. Every value is now
   written in parentheses, and the tests check for them.

Numbers set into control variables keep six digits
   A sweep start of 666.6667 Hz set into a control variable came back as
   666.667 Hz and moved the ISF noise densities by 2e-6, and a tran stop
   given through $& of a .csparam keeps six digits (7.26345e-08). The sweep
   ends are string variables, and the benches write the loop's and the
   kicks' tran lines in full; run by hand, those two decks stop up to about
   50 fs differently, as their headers say.

Pump and balance decks paid for the window's comparators
   With vcwin on vtune in every pfdcp deck, the window's comparators took
   a third of each deck's CPU time (a lock at tt: 22.5 against 15.6 CPU s
   without the window, 17.0 with its network alone), in the pump and
   balance decks too, where vctrl or the oscillator's frequency is held and
   vtune drives nothing. Those decks and the loop bench's settling run now
   load vtune with the window's network (vcwin_net) and leave its
   comparators out; the pfdcp bench's locks keep the whole window. Shorter
   locks (20 cycles, 12 read) and a sign-off store that simulates a deck
   repeated by another run once (liplcsynth/simcache.py) brought the pfdcp
   bench to 73 CPU s at tt (signoff sim, 2d4a0f7, on a loaded machine;
   149 CPU s in the CI run of 1340ac4), with spe 13.77 against 13.22 ps.

Two runs in one folder read a truncated .spiceinit
   The ISF measurement starts its kick and gain decks together in one
   folder, and each run rewrote .spiceinit there. In one jitter run at ss
   the kick deck's ngspice read the file while the other run had emptied
   it, so it started without ng_nomodcheck and stopped on the kit's
   parameter check of a bias transistor (Pclm negative). The same deck
   passed when run again. The runner now renames a full copy over
   .spiceinit, so a reader sees the whole file.

Logic
-----

Div-side counter never reset in simulation
   With rst_n low from time 0 there is no reset edge, and div doesn't run
   during reset, so the counter stayed unknown and the search picked an
   unknown band. The div side and the phase sample are now reset by bias_en,
   which falls on the first ref edge.

Bench model stuck at zero delay
   Before the first ref edge bias_en was unknown and the testbench's analog
   model looped at time zero. It now waits for bias_en to be 1, and a fork
   also wakes it when bias_en falls.

Register writes lost after reset
   The register block leaves reset two ref cycles after the pin, so two
   cases ran with reset values. The testbench waits four cycles, and
   doc/logic.rst gives the two-cycle release.

A slip the bench could not see
   Keeping a trial bit at a count above 256 rather than at 256 or more
   picks the same band under the nearer-of rule and only lengthens the
   search, so no check fails. The planted logic fault clocks the phase
   sample on div instead of divq, which the bench catches.

Search decision missed setup at the slow corner
   The search's end decision subtracted two 10-bit counts, compared them
   and updated the code in one ref cycle. At the slow Liberty corner with a
   5 % derate it missed setup by 0.40 ns after global routing and 0.018 ns
   after detailed routing. The window count is now a register, and each
   window starts from the previous edge count so that it still spans 256
   cycles. The routed flow then gave 0.735 ns of setup slack.

Lock sampled ref low at every phase
   On the transistors divq is the TSPC chain's second stage, at twice div's
   rate, falling a quarter div period after each edge of div. The phase
   sample took ref on every fall of divq, so the last sample before ref's
   rise always lay in ref's low half, and lock and its loss rested on the
   edge count alone. The logic bench drove divq at div's rate and passed.
   With its divq made as the chain makes it, the unmended logic kept lock
   through a whole-cycle early slip and through 20 us of an open loop with
   the oscillator 0.2 % fast, and declared lock on a point half a band step
   off (rows ``logic_slip_early``, ``logic_off_frequency``; three failed
   checks of ``logic_bench``). The sample flop now loads only while div is
   low, so it takes ref once per div period, on divq's fall a quarter period
   after div falls. The flow times div into that enable against divq's fall
   2 ns later (0.421 ns of setup slack at slow). Both slips and the
   off-frequency case then flag lol, and the bench's lock times match the
   unmended run's but for ss at 98 MHz (14.09 to 14.21 us); the model's lock run at
   tt and 98 MHz went from 14.18 to 14.28 us.

Slip caught through the loop's answer
   The first slip case let the bench's loop pump through the slip. The
   integrator took about 0.2 V, and the following phase transient moved the
   sample past ref's edge, so even the unmended logic flagged both slips.
   vtune is now held through the slip, so only the detector can flag it.

Power deck of the logic too large to start
   Each kit transistor is a subcircuit that carries all 48 model bins, so
   the routed logic's deck reached 8 GB and over ten minutes before its first
   step. The power bench now writes each transistor size once, with its
   parameters and the one model card of its bin, which gives the same
   current to eight digits in 189 MB. The logic's DC operating point (about
   13,000 transistors) did not converge in 4.5 minutes, so the deck starts
   from 0 V with a 1 ns supply ramp and reset held low.

Behavioural model
-----------------

Co-simulated logic never answered
   The logic's outputs stayed at 0 at nanosecond time scales because
   d_cosim's output delay defaults to 1 ns. It is set to 1 ps. d_cosim also
   lists a vector's bits most significant first, so the wrapper packs its
   ports in the deck's order.

Model locked 11 ps off
   The steering pairs' inputs are on for 185 and 195 ps, but the pump's own
   switching cancels most of that difference. The model keeps the sum of
   the on-times and splits it so that coincident edges give the measured net
   charge (-0.08 fC at tt), and now settles within about 1 ps.

Oscillator model slow and its edges jittery
   The quadrature oscillator ran 0.34 % slow at 3.2 GHz with 10 ps steps,
   because the trapezoidal rule slows a sampled rotation, and adc_bridge
   added up to a step of jitter. The states now turn at f/4 (after the two
   CML stages), the rate is prewarped for the step, and the step is bounded
   near the zero crossing: within 5 ppm, edges timed to about 1 ps.

Follower gain fitted at 1.1 to 1.5
   A step into the running oscillator has two poles and a slow start-up
   drift. Gain and offset now come from two operating points, the step is
   differenced against an unstepped copy, and the two fitted poles are
   reported as one equivalent pole.

Start-up settling counted twice in the model
   The model's lock run first carried the whole frequency error that the
   start-up run measures over the search. Most of that error is vtune
   still settling through the hold path, which the model's own hold source
   and filter already reproduce: at the first count the model's vctrl sat
   2.68, 6.39 and 0.78 mV from its settled value at tt, ss and ff, against
   2.62, 6.33 and 0.74 mV for the transistor vtune. The model now carries
   only the part from the varactor gates' common mode and the tail gate.

Co-simulation triples the cost of a step
   d_cosim switches to Icarus on every time step. The lock run uses 40 ps
   steps without fine edge steps, about 40 s for a 13 us lock.

Lock at ff read as no lock
   The lock run stops at lock's first step above 0.9 V, but the bench then
   asked for lock above vdd/2, which is 0.945 V at ff. At ff and 102 MHz
   the stop landed at 0.916 V (12.7 us), and the bench reported no lock
   within 30 us. The bench now takes the deck's stop level, and a run that
   reaches its end is no lock.

Review's margin figures taken at 50 uA
   With the review's constants and Icp 39 uA the exact loop gain gives
   52.2 deg, not 48.2, and with C2 at 0.30 pF 60.1 deg and 1.26 to 3.31 MHz
   over the corners. The review's figures match Icp 50 uA (48.3 and
   57.8 deg). The measured loop meets the rows because the ff Kvco is 103 to
   189 MHz/V and C2 0.22 to 0.28 pF. Both review figures stay in the tests
   as listed misses.

Model's pump drives vctrl below ground
   At the start of ACQUIRE in the model's lock run (tt, 98 MHz, CI run of
   1fedd96) vctrl fell to -1.54 V, and on later trees it reached 3.00 V at
   ff, 102 MHz, because the model's pump was a current linear in vctrl with
   no limit near the rails. The model's currents now fall to zero near each
   rail through a tanh whose zero and width come from the held cell at two
   more levels near that rail (within 1.7 uA of a 21-level sweep at tt from
   0.1 V to vdd). The highest vctrl in the lock runs is now 1.854 V (ff,
   98 MHz), and the lowest 0.11 V (ff, 102 MHz, where the unlimited pump
   reached -0.41 V).

Model's oscillator without pre-charge
   The model's doublet state relaxed from vtune's rise at power-up, so the
   first count read 0.31 count high (tt, 98 MHz) and the search at tt,
   102 MHz picked band 7. The model's oscillator now takes pre, wired as in
   pll.sp, and its doublet state follows vtune while pre is high: the first
   count is off by 0.008 count and the search picks band 8, as the
   transistor oscillator does. The start-up fit no longer counts the gates'
   share of vtune's settling, which the model's doublet gives itself (0.003
   count at tt, 0.006 at ss).

Follower pole moved by the deck's number format
   Moving the follower's deck into a file with its values as .param moved
   the fitted pole from 27.84 to 27.82 MHz at tt and the least margin by
   0.004 deg. The literal text gives the old result exactly. The pole is read
   as good to about 0.1 %.

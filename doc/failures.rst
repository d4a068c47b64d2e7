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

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

Whole transistor loop
=====================

The loop bench closes the transistor detector-pump cell, filter, hold divider
and follower on a behavioural oscillator, and runs only ten reference cycles on
the whole transistor deck, because the whole loop needs tens of CPU minutes to
settle. ``make whole-loop`` runs the whole transistor deck of ``blocks/pll.sp``
at tt for 3 us after ref steps 1 ns ahead of div, and compares its phase-error
response with the model's. It is not part of the sign-off.

The run starts as the loop bench's ten cycles do: the band code nearest
3.2 GHz at vdd/2, vctrl preset to the lock point, and the tank, the varactor
gates and vgb preset from a 40 ns run of the oscillator behind its follower at
that point. The pump is on from the operating point with the detector in its
reset state. The model starts from its own lock point in the same band, and
its oscillator carries the varactor gates' doublet that
``liplcsynth.oscillator.doublet`` measures at the transistor lock point. Both
responses are taken about their mean over the last 32 reference cycles, and
the gap is the largest difference between them as a share of the transistor
loop's peak, as in the ``model_match`` row.

Result
------

The run below was made by ``make whole-loop`` on the tree of commit c59b55e,
with the schematic of every block, the 56.9 kohm filter resistor and the
0.13 pF C2. It took 4047 CPU s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Whole transistor loop
     - Model
   * - band code, preset vctrl (V)
     - 9, 0.8627
     - 9, 0.9108
   * - gain 50 to 100 ns after a vtune step, share of the settled -194.6 MHz/V
     - 0.890
     - 0.890 (share 0.114, tau 1.78 us)
   * - first offset after the step (ps)
     - 1006.1
     -
   * - mean offset over the last 32 cycles (ps)
     - 36.0
     - 29.8
   * - peak-to-peak offset over the last 32 cycles (ps)
     - 0.045
     -
   * - vctrl slope over the last 32 cycles (mV/us)
     - -16.7
     -
   * - largest gap between the responses, share of the peak
     - 3.9 %
     -

The model follows the whole transistor loop's response within 3.9 % of its
1 ns peak over the 3 us, against the 20 % that the ``model_match`` row allows
between the model and the settling run. The transistor loop is not settled,
though. vctrl still falls by 16.7 mV/us at the end, so the loop is tracking a
free-running frequency that falls by about 3 MHz/us, and the 36 ps offset is not
a static phase error. The drift comes from the oscillator's slow nodes, which
the 40 ns preset leaves away from their settled values: the varactor gates
settle over about 3.5 us at tt and the tail's filtered gate takes longer. A
run that is to give a static phase error on the whole loop must start from an
oscillator settled for several microseconds, or from the pre-charged state that
``pre`` now gives it.

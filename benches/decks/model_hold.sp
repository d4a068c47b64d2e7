hold divider's Thevenin equivalent with hold asserted
* Run from a folder that holds model_hold_setup.spice: the corner's models (with .param vdd),
* the cell vhold, and .param vlow and vhigh, the two levels vctrl is forced to.
* liplcsynth/loopfilter.py writes it.
.include model_hold_setup.spice

vdd vdd 0 {vdd}
vhold hold 0 {vdd}
vforce vctrl 0 {vlow}
xhold vctrl hold vdd 0 vhold

.csparam vlow={vlow}
.csparam vhigh={vhigh}
.control
alter vforce dc = $&vlow
op
print i(vforce)
alter vforce dc = $&vhigh
op
print i(vforce)
.endc
.end

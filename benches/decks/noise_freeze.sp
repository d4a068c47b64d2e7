edge crossings held still one at a time, for the noise current into each
* Run from the folder of a run of model_detector.sp or model_divider.sp, which holds that
* deck's setup, and noise_freeze_setup.spice beside it: .csparam points, fstart and fstop for
* the sweep, and includes of noise_freeze_circuit.spice (that deck's circuit without its title,
* clocks or analysis) and noise_freeze_held.spice. The latter holds a source vfzK on each held
* node, read through hfzK as node fzK, and a control block of the crossings: vectors levelI
* (every source's level at crossing I), probe_first and probe_second (the crossing node's
* source, and the second node's of a pair or -1), and the lists crossings and sources.
* liplcsynth/noise.py writes all three.
* At each crossing every source takes its level then, which puts the crossing node where it
* crosses and its driver's inputs where they are. The probe gives the current the driver puts
* into the node, and its noise by source; a pair gives its first node's less its second's.
.include noise_freeze_setup.spice

* the noise analysis needs an input; this one carries no signal
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0

.control
set wr_singlescale
set wr_vecnames
foreach index $crossings
  foreach source $sources
    alter vfz$source dc = level{$index}[$source]
  end
  op
  let first = probe_first[$index]
  let second = probe_second[$index]
  if second < 0
    print i(vfz$&first)
    noise v(fz$&first) vnin dec $&points $&fstart $&fstop 1
  else
    print i(vfz$&first) i(vfz$&second)
    noise v(fz$&first, fz$&second) vnin dec $&points $&fstart $&fstop 1
  end
  setplot previous
  wrdata freeze{$index}.dat all
  destroy all
end
.endc
.end

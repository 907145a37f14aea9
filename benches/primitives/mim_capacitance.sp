* capacitance of each top plate of lowpass2's MiM array

* Each copy drives one top plate with 1 V of AC and holds the other top plate
* and the bottom plate at 0 V, so that the current in its source is that
* plate's capacitance to everything else.
Vfirst_top1 first_top1 0 0 ac 1
Vfirst_top2 first_top2 0 0
Vfirst_bottom first_bottom 0 0
xfirst first_top1 first_top2 first_bottom mim_array_lowpass2

Vsecond_top1 second_top1 0 0
Vsecond_top2 second_top2 0 0 ac 1
Vsecond_bottom second_bottom 0 0
xsecond second_top1 second_top2 second_bottom mim_array_lowpass2

.control
set num_threads=1
ac lin 1 1meg 1meg
let top1_pf = abs(imag(i(Vfirst_top1))) / (2 * pi * 1meg) * 1e12
let top2_pf = abs(imag(i(Vsecond_top2))) / (2 * pi * 1meg) * 1e12
let plate_ratio = top2_pf / top1_pf
print top1_pf
print top2_pf
print plate_ratio
.endc
.end

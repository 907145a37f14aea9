* one island junction of a detector deck beside the kit's pw2dn, at the log node's bias
.include MODEL_FILE

Vdnw dnw 0 3.3
Vown own 0 0.4 ac 1
Vkit kit 0 0.4 ac 1
ELEMENT
Xkit kit dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=AREA perim=PERIMETER

.control
set num_threads=1
ac lin 1 100k 100k
let own_ff = abs(imag(i(Vown))) / (2 * pi * 100k) * 1e15
let kit_ff = abs(imag(i(Vkit))) / (2 * pi * 100k) * 1e15
print own_ff
print kit_ff
.endc
.end

* island junction cases: log_square wired directly, its supply on vddio

Vdd vddio 0 3.3
Vss vss 0 0
Iin vddio in 10n
x1 in ref vss vddio vss log_square

.control
op
.endc
.end

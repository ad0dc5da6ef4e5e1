operating point of csa at tt, for the nodesets of the channel's benches
.include cells.spice

xdut in out ibias vdd 0 csa
vdd vdd 0 3.3
Ibias ibias 0 10u
cdet in 0 50p
cload out 0 10p

.control
set num_threads=1
op
set width=200
print all > operating_point.txt
.endc

.end

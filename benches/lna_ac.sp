LNA input match
.include ../cells/copmix.spice
Vdd vdd 0 {vdd}
Xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1 as=1 pd=5 ps=5
Vg g 0 0.6
Vd d 0 0.9
.control
set num_threads=1
op
print @m.xm1.msky130_fd_pr__nfet_01v8[id]
echo "x = 1"
.endc
.end

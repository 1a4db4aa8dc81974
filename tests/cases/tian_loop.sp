* Ideal two-pole loop through a Tian probe
.param tv=1 ti=0
vin ref 0 dc 0
* forward: gain -100, poles at 1 MHz and 30 MHz
g1 0 n1 y ref 1m
r1 n1 0 100k
c1 n1 0 {1/(2*3.14159265*100k*1meg)}
e2 n2 0 n1 0 -1
r2 n2 o 1k
c2 o 0 {1/(2*3.14159265*1k*30meg)}
e3 drv 0 o 0 1
rout drv x 1k
vprobe x y dc 0 ac {tv}
iprobe 0 x dc 0 ac {ti}
rload y 0 100k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1k 10g
wrdata loop_v.txt v(x) i(vprobe)
alterparam tv=0
alterparam ti=1
reset
ac dec 50 1k 10g
wrdata loop_i.txt v(x) i(vprobe)
.endc
.end

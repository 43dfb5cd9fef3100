loop filter devices, each alone, at the corner
.param r1_w=1u
.param r1_l=20u
.param c1_w=100u
.param c1_l=100u
.param c2_w=10u
.param c2_l=10u
.param vr=0.1
.param slope=1e6
.param tstop=1u

vr r 0 dc {vr}
xr1 r 0 0 rppd w={r1_w} l={r1_l} m=1 b=0
vc1 c1 0 pwl(0 0 {tstop} {slope*tstop})
xc1 c1 0 cap_cmim w={c1_w} l={c1_l} m=1
vc2 c2 0 pwl(0 0 {tstop} {slope*tstop})
xc2 c2 0 cap_cmim w={c2_w} l={c2_l} m=1

.tran 10n {tstop}
.save i(vr) i(vc1) i(vc2)
.control
run
wrdata r1.txt -i(vr)
wrdata c1.txt -i(vc1)
wrdata c2.txt -i(vc2)
quit
.endc
.end

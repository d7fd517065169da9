finassist disturb: fifteen rows hold 1 while row 0 takes eight boosted writes of 0
.param vdd=1.95
.include ../cells/periphery.sp
.include ../cells/column.sp
.include stimulus/disturb.sp
.include column_harness.sp
.csparam vhalf={vdd/2} kicks={edge15} kicks_end={edge23}

* JUNCTION PROBE
* The n+ junctions that the kick forward-biases: on the kicked bitline the sixteen pass-gate drains
* and the write pull-down's drain, on NBL the two pull-down sources and the clamp's drain. Gate,
* drain and source share one node, so only the junctions conduct. The probe is set to the deepest
* kick after the transient.
Vjunction junction 0 0
XJpass junction junction junction vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0 pd=1.42 ps=0 m=16
XJpull junction junction junction vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0 pd=2.58 ps=0 m=2
XJpull_bl junction junction junction vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0 pd=2.58 ps=0
XJclamp junction junction junction vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0 pd=3.58 ps=0

.tran 20p {stop_time} 0 50p

.control
* Inner nodes are named in full, because the drawn column's flat names are mapped only from
* literal probes, not from names built in a loop.
save v(xcol.xcore.xcell1.q)
save v(xcol.xcore.xcell2.q)
save v(xcol.xcore.xcell3.q)
save v(xcol.xcore.xcell4.q)
save v(xcol.xcore.xcell5.q)
save v(xcol.xcore.xcell6.q)
save v(xcol.xcore.xcell7.q)
save v(xcol.xcore.xcell8.q)
save v(xcol.xcore.xcell9.q)
save v(xcol.xcore.xcell10.q)
save v(xcol.xcore.xcell11.q)
save v(xcol.xcore.xcell12.q)
save v(xcol.xcore.xcell13.q)
save v(xcol.xcore.xcell14.q)
save v(xcol.xcore.xcell15.q)
save bl i(vjunction)
run
let cell1 = v(xcol.xcore.xcell1.q)
let cell2 = v(xcol.xcore.xcell2.q)
let cell3 = v(xcol.xcore.xcell3.q)
let cell4 = v(xcol.xcore.xcell4.q)
let cell5 = v(xcol.xcore.xcell5.q)
let cell6 = v(xcol.xcore.xcell6.q)
let cell7 = v(xcol.xcore.xcell7.q)
let cell8 = v(xcol.xcore.xcell8.q)
let cell9 = v(xcol.xcore.xcell9.q)
let cell10 = v(xcol.xcore.xcell10.q)
let cell11 = v(xcol.xcore.xcell11.q)
let cell12 = v(xcol.xcore.xcell12.q)
let cell13 = v(xcol.xcore.xcell13.q)
let cell14 = v(xcol.xcore.xcell14.q)
let cell15 = v(xcol.xcore.xcell15.q)

* UNSELECTED CELLS
let flips = 0
let lowest_high_v = 10
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran low min cell$row from=$&kicks to=$&kicks_end
  meas tran final find cell$row at=$&kicks_end
  if final lt vhalf
    let flips = flips + 1
  end
  let lowest_high_v = min(lowest_high_v, low)
end
meas tran kick_min_v min v(bl) from=$&kicks to=$&kicks_end
echo "flips = $&flips"
echo "lowest_high_v = $&lowest_high_v"

* JUNCTION CURRENT AT THE DEEPEST KICK
alter vjunction dc = $&kick_min_v
op
let junction_ua = 1e6 * i(vjunction)
echo "junction_ua = $&junction_ua"
.endc
.end

finassist disturb: fifteen rows hold 1 while row 0 takes eight boosted writes of 0
.param vdd=1.95
.include ../cells/periphery.sp
.include ../cells/column.sp
.include stimulus/disturb.sp
.include column_harness.sp
.csparam vhalf={vdd/2} kicks={edge15} kicks_end={edge23}

.tran 20p {stop_time} 0 50p

.control
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save xcol.xcore.xcell{$row}.q
end
save bl
run

* UNSELECTED CELLS
let flips = 0
let lowest_high_v = 10
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran low min v(xcol.xcore.xcell{$row}.q) from=$&kicks to=$&kicks_end
  meas tran final find v(xcol.xcore.xcell{$row}.q) at=$&kicks_end
  if final lt vhalf
    let flips = flips + 1
  end
  let lowest_high_v = min(lowest_high_v, low)
end
meas tran kick_min_v min v(bl) from=$&kicks to=$&kicks_end
echo "flips = $&flips"
echo "lowest_high_v = $&lowest_high_v"
.endc
.end

* pa_cs_lv leaf bench
* Hold VB at 0.6 V and X at 0.7 V, the middle of the X idle window
xcs g vb x 0 pa_cs_lv
vb vb 0 0.6
vx x 0 0.7
.save i(vx) v(g)
.control
set num_threads=1
* Take the current from a transient, not an operating point (tool notes)
tran 0.1n 40n
meas tran ix avg i(vx) from=30n to=40n
if length(ix) = 0
  echo "leaf_cs: ERROR a measure found nothing"
  quit 1
end
* Print M1's drain current
let id_ma = -ix*1e3
print id_ma
.endc
.end

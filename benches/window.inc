* one power-up case judged over its last 2 us. included inside the .control block after the
* case's transient, with case and stop set and, in the current plot, the six common modes
* (cm_x1 cm_z1 cm_o1 cm_x2 cm_z2 cm_o2), each op-amp's supply current (idd1, idd2) and its
* healthy value (h1, h2). it sets finished to 0 and leaves the loop when the run ended early,
* and otherwise keeps the largest peak-to-peak (ppworst, mV) and supply-current departure
* (devworst, %) of the cases so far
let last = length(time) - 1
let t_end = time[last]
let npoints = length(time)
echo "case $case: $&npoints time points, ended at $&t_end s"
if t_end lt $stop*0.999
  set finished = 0
  echo "case $case: ended before its stop time (the point limit, or a failed step), so no figure"
  break
end

* every input present, each current and common mode as long as time and each healthy value a
* scalar, and no nan anywhere (a nan fails every comparison, also with itself), or no figure.
* the product is one expression, so a missing vector leaves it undefined and the test false
unlet inputs
let inputs = (length(cm_x1) eq length(time)) * (length(cm_z1) eq length(time))
+ * (length(cm_o1) eq length(time)) * (length(cm_x2) eq length(time))
+ * (length(cm_z2) eq length(time)) * (length(cm_o2) eq length(time))
+ * (length(idd1) eq length(time)) * (length(idd2) eq length(time))
+ * (length(h1) eq 1) * (length(h2) eq 1)
+ * mean((cm_x1 eq cm_x1) * (cm_z1 eq cm_z1) * (cm_o1 eq cm_o1) * (cm_x2 eq cm_x2))
+ * mean((cm_z2 eq cm_z2) * (cm_o2 eq cm_o2) * (idd1 eq idd1) * (idd2 eq idd2))
+ * (h1 eq h1) * (h2 eq h2)
set complete = 0
if inputs eq 1
  set complete = 1
end
if $complete = 0
  set finished = 0
  echo "case $case: an input vector is missing, of the wrong length or not a number, so no figure"
  break
end

* points before the window take the last value, so they add nothing to a maximum or minimum
let late = time ge ($stop - 2e-6)
let cms = vector(6)
let cms[0] = vecmax(late*cm_x1 + (1-late)*cm_x1[last]) - vecmin(late*cm_x1 + (1-late)*cm_x1[last])
let cms[1] = vecmax(late*cm_z1 + (1-late)*cm_z1[last]) - vecmin(late*cm_z1 + (1-late)*cm_z1[last])
let cms[2] = vecmax(late*cm_o1 + (1-late)*cm_o1[last]) - vecmin(late*cm_o1 + (1-late)*cm_o1[last])
let cms[3] = vecmax(late*cm_x2 + (1-late)*cm_x2[last]) - vecmin(late*cm_x2 + (1-late)*cm_x2[last])
let cms[4] = vecmax(late*cm_z2 + (1-late)*cm_z2[last]) - vecmin(late*cm_z2 + (1-late)*cm_z2[last])
let cms[5] = vecmax(late*cm_o2 + (1-late)*cm_o2[last]) - vecmin(late*cm_o2 + (1-late)*cm_o2[last])
let pp_mv = cms*1e3
echo "case $case: common-mode peak-to-peak in mV over the last 2 us, x1 z1 o1 x2 z2 o2: $&pp_mv"
let pp_case = vecmax(cms)*1e3

let d1_max = vecmax(late*abs(idd1 - h1)/abs(h1))*100
let d2_max = vecmax(late*abs(idd2 - h2)/abs(h2))*100
let idd1_ma = idd1[last]*1e3
let idd2_ma = idd2[last]*1e3
echo "case $case: supply currents at the end $&idd1_ma and $&idd2_ma mA, largest departures $&d1_max and $&d2_max %"
let dev_case = d1_max
if d2_max gt d1_max
  let dev_case = d2_max
end

if pp_case gt $ppworst
  set ppworst = "$&pp_case"
end
if dev_case gt $devworst
  set devworst = "$&dev_case"
end

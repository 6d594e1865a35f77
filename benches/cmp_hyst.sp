comparator offset and hysteresis by bisection after each decision

* feed the supply
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vhalf hv 0 {vdd/2}

vclk ck 0 pulse(0 {vdd} 10n 1n 1n 115n 244.14n)
rclk ck clk 50

* differential input x in every cycle, moved by prior in the first cycle
* only, so that the second decision follows a known first one
vx x 0 dc 0
vprior prior 0 dc 0
vfirst first 0 pwl(0 1 240n 1 250n 0)
bp sp 0 v = 1.5 + (v(x) + v(prior) * v(first)) / 2
bn sn 0 v = 1.5 - (v(x) + v(prior) * v(first)) / 2
rinp sp inp 1k
rinn sn inn 1k

xdut inp inn clk q qb avdd 0 comparator
cq q 0 15f
cqb qb 0 15f

.save v(q) v(hv)

.control
* decisions read in the high phase of the first and second cycles
let first_at = 10n + 100n
let second_at = 10n + 244.14n + 100n
let bound = 25m
let steps = 12

* one trip point: prior is the first cycle's extra input, high the
* decision that the search looks for
let failed = 0
let trip_low = vector(2)
let trip_high = vector(2)
let side = 0
while side lt 2
  if side eq 0
    alter vprior dc = -50m
    let want_first = 0
  else
    alter vprior dc = 50m
    let want_first = 1
  end
  let low = -bound
  let high = bound
  let k = -2
  while k lt steps
    if k eq -2
      let x = high
    else
      if k eq -1
        let x = low
      else
        let x = (low + high) / 2
      end
    end
    alter vx dc = $&x
    tran 1n 0.5u
    let h = v(hv)[0]
    meas tran q1 find v(q) at=$&first_at
    meas tran q2 find v(q) at=$&second_at
    let sure1 = abs(q1 - h) gt 0.6 * h
    let sure2 = abs(q2 - h) gt 0.6 * h
    let one = q2 gt h
    if (sure1 eq 0) | (sure2 eq 0)
      let failed = 1
    end
    if (q1 gt h) ne want_first
      let failed = 1
    end
    if k eq -2
      if one eq 0
        let failed = 1
      end
    else
      if k eq -1
        if one eq 1
          let failed = 1
        end
      else
        if one eq 1
          let high = x
        else
          let low = x
        end
      end
    end
    destroy tran1
    let k = k + 1
  end
  let trip_low[side] = low
  let trip_high[side] = high
  let side = side + 1
end

if failed gt 0
  echo "comparator gave no clear decision, or none inside plus or minus 25 mV"
else
  * the hysteresis is the largest that the decisions allow, the offset
  * the middle of both trip points
  let vup = (trip_low[0] + trip_high[0]) / 2 * 1e3
  let vdown = (trip_low[1] + trip_high[1]) / 2 * 1e3
  let cmp_hyst_mv = (trip_high[0] - trip_low[1]) * 1e3
  let cmp_offset_mv = (vup + vdown) / 2
  let cmp_step_uv = 2 * bound / 2 ^ steps * 1e6
  print vup vdown cmp_hyst_mv cmp_offset_mv cmp_step_uv
end
.endc
.end

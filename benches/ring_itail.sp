tail current for a 150 ps stage delay
.param itail=120u
.param start=0
.param dac=0
.param trim=16
.param trel=3n

.include benches/ring_fixture.sp

.save v(tapp0) v(vdd)

.control
let target = 150e-12
let i1 = 0
let d1 = 0
let i2 = 120e-6
let d2 = 0
let k = -0.5
let dnow = 0
let pass = 0
let tstop = 30e-9

* secant steps on log delay against log current, with the slope and the step clamped
while pass < 6
  let inow = i2
  if pass > 0
    if pass > 1
      if abs(ln(i2/i1)) > 1e-6
        let k = ln(d2/d1)/ln(i2/i1)
      end
      if k > -0.2
        let k = -0.2
      end
      if k < -1.5
        let k = -1.5
      end
    end
    let inow = i2*exp(ln(target/d2)/k)
    if inow > 2*i2
      let inow = 2*i2
    end
    if inow < 0.5*i2
      let inow = 0.5*i2
    end
  end

  * three periods after 6 ns, at the slowest delay that the clamped slope allows
  if pass > 0
    let slowdown = i2/inow
    if slowdown < 1
      let slowdown = 1
    end
    let tstop = 6e-9 + 1.2*48*d2*slowdown^1.5
  end

  alterparam itail = $&inow
  reset
  tran 20p $&tstop
  let th = 0.5*v(vdd)[0]
  meas tran ra when v(tapp0)=$&th rise=1 td=6n
  meas tran rc when v(tapp0)=$&th rise=3 td=6n
  let const.dnow = (rc-ra)/32
  setplot const
  let i1 = i2
  let d1 = d2
  let i2 = inow
  let d2 = dnow
  let pass = pass + 1
end

let itail_150_ua = 1e6*i2*exp(ln(target/d2)/k)
let stage_delay_last_ps = 1e12*d2
let delay_slope = k
print itail_150_ua stage_delay_last_ps delay_slope

* A stage that no current brings to 150 ps leaves the last pass far from it, and the
* extrapolated current means nothing, so the run fails.
if abs(d2/target - 1) > 0.01
  echo "the search ended away from 150 ps"
  quit 1
end
.endc
.end

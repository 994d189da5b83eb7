* ------------------------------------------------------------------------------
* search.sp        trim code search on the bandpass response
* ------------------------------------------------------------------------------
* Needs the vector target_hz and the variable bandpass (the bandpass node).
* Every vector that must outlive an analysis, target_hz among them, has to
* exist before the deck's first analysis, so that it sits in the constant plot.
*
* f0 is the geometric mean of the -3 dB edges, exact for a second-order
* bandpass. f0 rises with the code, so the search starts at code 8, steps
* towards the target and stops once the target is bracketed. The best code is
* the one whose f0 lies nearest the target.

.control
let low_hz = target_hz/4
let high_hz = target_hz*4
let code_best = 8
let err_best = 1e30
let f0_best = 0
let q_best = 0
let gain_best = 0
let f0_code8 = 0
let step = 0
let k = 8
let searching = 1
while searching gt 0
  alterparam code = $&k
  reset
  ac dec 100 $&low_hz $&high_hz
  let g = mag(v($bandpass))
  meas ac gmax max g
  let gh = gmax/sqrt(2)
  let flo = -1
  let fhi = -1
  let f0k = 0
  meas ac flo when g=gh rise=1
  meas ac fhi when g=gh fall=1
  if flo gt 0
    if fhi gt flo
      let f0k = sqrt(flo*fhi)
      let qk = f0k/(fhi - flo)
      if k eq 8
        let f0_code8 = f0k
      end
      let err = abs(f0k - target_hz)
      if err lt err_best
        let err_best = err
        let code_best = k
        let f0_best = f0k
        let q_best = qk
        let gain_best = gmax
      end
    end
  end
  if step eq 0
    let step = 1
    if f0k gt target_hz
      let step = -1
    end
  else
    if f0k gt 0
      if step gt 0
        if f0k gt target_hz
          let searching = 0
        end
      else
        if f0k lt target_hz
          let searching = 0
        end
      end
    end
  end
  let k = k + step
  if k lt 0
    let searching = 0
  end
  if k gt 15
    let searching = 0
  end
end
.endc

* mirror122_p bench: each output against twice the reference, at the reference's drain voltage

Vsupply vdd 0 {vdd}
Xdut ref db dc vdd vdd mirror122_p

* reference current
Vsense_ref ref ref_sink 0
Iref ref_sink 0 10u

* outputs held at v(ref)
Efollow_b follow_b 0 ref 0 1
Vsense_b db follow_b 0
Efollow_c follow_c 0 ref 0 1
Vsense_c dc follow_c 0

.control
set num_threads=1
op

* A failed op leaves its vectors empty, which makes this guard false and prints no figure.
if length(v(ref)) > 0
  let reference = i(vsense_ref)
  let err_b_pct = 100 * (i(vsense_b) / (2 * reference) - 1)
  let err_c_pct = 100 * (i(vsense_c) / (2 * reference) - 1)

  * worst output, sign kept
  if abs(err_b_pct) >= abs(err_c_pct)
    let ratio_err_pct = err_b_pct
  else
    let ratio_err_pct = err_c_pct
  end

  let vref = v(ref)
  echo "ratio_err_pct = $&ratio_err_pct"
  echo "err_b_pct = $&err_b_pct"
  echo "err_c_pct = $&err_c_pct"
  echo "vref = $&vref"
end
.endc

.end

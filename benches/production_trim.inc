* production trim of this run's own part, as the tester sets it (27 C, 1.80 V, code 255)
* The deck names its load source Vload and holds the parameters trimming and tcode; with
* trimming = 1 it must put 1.80 V on the supply and code 255 on D7..D0.
* Every op starts a new plot, so whatever must outlive one is kept in a shell variable.
.control
alterparam trimming = 1
alterparam tcode = 16
reset
option temp = 27
op
let measured = -i(vload)
set trim_centre = "$&measured"
if $trim_centre <= 0
  echo "production trim: no full-scale current at code 16"
  quit 1
end

* code whose nominal tap ratio is nearest the target
let code = 16 + floor(ln(10e-6 / $trim_centre) / ln(1.0125) + 0.5)
if code < 0
  let code = 0
end
if code > 31
  let code = 31
end
set trim_best = "$&code"
alterparam tcode = $trim_best
reset
option temp = 27
op
let measured = -i(vload)
let error = abs(measured - 10e-6)
set trim_best_error = "$&error"
set trim_direction = 1
if measured > 10e-6
  set trim_direction = -1
end

* step toward the target while the error falls, four measurements at most
set trim_count = 2
while $trim_count < 4
  let next = $trim_best + $trim_direction
  if next < 0
    break
  end
  if next > 31
    break
  end
  set trim_next = "$&next"
  alterparam tcode = $trim_next
  reset
  option temp = 27
  op
  let count = $trim_count + 1
  set trim_count = "$&count"
  let error = abs(-i(vload) - 10e-6)
  if error >= $trim_best_error
    break
  end
  set trim_best = $trim_next
  set trim_best_error = "$&error"
end

* the shipped part at this run's corner
let error_pct = 100 * $trim_best_error / 10e-6
echo "trim_code = $trim_best"
echo "trim_error_abs_pct = $&error_pct"
alterparam trimming = 0
alterparam tcode = $trim_best
reset
.endc

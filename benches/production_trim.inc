* production trim of this run's own part, as the tester sets it (27 C, 1.80 V, code 255)
* The deck names its load source Vload and holds the parameters trimming and tcode; with
* trimming = 1 it must put 1.80 V on the supply and code 255 on D7..D0.
.control
let trim_target = 10e-6
let trim_ratio = 1.0125

alterparam trimming = 1
alterparam tcode = 16
reset
option temp = 27
op
let trim_centre = -i(vload)
if trim_centre <= 0
  echo "production trim: no full-scale current at code 16"
  quit 1
end

* code whose nominal tap ratio is nearest the target
let trim_code = 16 + floor(ln(trim_target / trim_centre) / ln(trim_ratio) + 0.5)
if trim_code < 0
  let trim_code = 0
end
if trim_code > 31
  let trim_code = 31
end
alterparam tcode = $&trim_code
reset
option temp = 27
op
let trim_current = -i(vload)
let trim_best = trim_code
let trim_best_error = abs(trim_current - trim_target)
let trim_direction = 1
if trim_current > trim_target
  let trim_direction = -1
end

* step toward the target while the error falls, four measurements at most
let trim_count = 2
while trim_count < 4
  let trim_next = trim_best + trim_direction
  if trim_next < 0
    break
  end
  if trim_next > 31
    break
  end
  alterparam tcode = $&trim_next
  reset
  option temp = 27
  op
  let trim_count = trim_count + 1
  let trim_current = -i(vload)
  let trim_error = abs(trim_current - trim_target)
  if trim_error >= trim_best_error
    break
  end
  let trim_best = trim_next
  let trim_best_error = trim_error
end

* the shipped part at this run's corner
let trim_error_pct = 100 * trim_best_error / trim_target
echo "trim_code = $&trim_best"
echo "trim_error_abs_pct = $&trim_error_pct"
alterparam trimming = 0
alterparam tcode = $&trim_best
reset
.endc

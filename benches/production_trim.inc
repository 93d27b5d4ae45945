* production trim of this run's own part, as the tester sets it (27 C, 1.80 V, code 255)
* The deck names its load source Vload and holds the parameters trimming and tcode; with
* trimming = 1 it must put 1.80 V on the supply and code 255 on D7..D0.
* The rule is the tester's (python/apaphasedac/trim.py), step for step, with the same plausible
* span of 5 to 20 uA. Every reading is kept as the six-digit text that trim.txt records, so the
* post can replay the tester's rule on exactly these readings and compare the codes.
* Every op starts a new plot, so whatever must outlive one is kept in a shell variable.
.control
alterparam trimming = 1
alterparam tcode = 16
reset
option temp = 27
op
let measured = -i(vload)
set trim_centre = "$&measured"
set trim_readings = ( 16 $trim_centre )
if $trim_centre < 5e-6
  echo "production trim: implausible reading $trim_centre A at trim code 16"
  quit 1
end
if $trim_centre > 20e-6
  echo "production trim: implausible reading $trim_centre A at trim code 16"
  quit 1
end
set trim_count = 1

* code whose nominal tap ratio is nearest the target
let code = 16 + floor(ln(10e-6 / $trim_centre) / ln(1.0125) + 0.5)
if code < 0
  let code = 0
end
if code > 31
  let code = 31
end
set trim_best = "$&code"
set trim_best_reading = $trim_centre
if $trim_best <> 16
  alterparam tcode = $trim_best
  reset
  option temp = 27
  op
  let measured = -i(vload)
  set trim_best_reading = "$&measured"
  set trim_readings = ( $trim_readings $trim_best $trim_best_reading )
  if $trim_best_reading < 5e-6
    echo "production trim: implausible reading $trim_best_reading A at trim code $trim_best"
    quit 1
  end
  if $trim_best_reading > 20e-6
    echo "production trim: implausible reading $trim_best_reading A at trim code $trim_best"
    quit 1
  end
  set trim_count = 2
end
set trim_direction = 1
if $trim_best_reading > 10e-6
  set trim_direction = -1
end

* step toward the target while the error falls, four measurements at most
* A step onto code 16 reuses the first reading and costs no measurement.
while $trim_count < 4
  let next = $trim_best + $trim_direction
  if next < 0
    break
  end
  if next > 31
    break
  end
  set trim_next = "$&next"
  set trim_reading = $trim_centre
  if $trim_next <> 16
    alterparam tcode = $trim_next
    reset
    option temp = 27
    op
    let measured = -i(vload)
    set trim_reading = "$&measured"
    set trim_readings = ( $trim_readings $trim_next $trim_reading )
    if $trim_reading < 5e-6
      echo "production trim: implausible reading $trim_reading A at trim code $trim_next"
      quit 1
    end
    if $trim_reading > 20e-6
      echo "production trim: implausible reading $trim_reading A at trim code $trim_next"
      quit 1
    end
    let count = $trim_count + 1
    set trim_count = "$&count"
  end
  if abs($trim_reading - 10e-6) >= abs($trim_best_reading - 10e-6)
    break
  end
  set trim_best = $trim_next
  set trim_best_reading = $trim_reading
end

* the shipped part at this run's corner
let error_pct = 100 * abs($trim_best_reading - 10e-6) / 10e-6
echo "trim_code = $trim_best"
echo "trim_error_abs_pct = $&error_pct"
echo $trim_best $trim_readings > trim.txt
alterparam trimming = 0
alterparam tcode = $trim_best
reset
.endc

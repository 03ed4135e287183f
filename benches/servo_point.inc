* One point of the servo grid, for .include inside .control after servo.inc.
* Set first: the vectors common_mode and target (volts), and servo_gain, 1 to read the gain or 0 for the
* operating point alone. The input source is vinp.

alter vinp dc = $&common_mode
let shift = target - common_mode
alter vshift dc = $&shift

op
let servo_out_v = v(out)
print servo_out_v

* SERVO CHECK
* An output that clamps or lacks gain stops short of the target, and its gain would then be read
* at the wrong level. 10 mV is a gain of about 50 dB at the top target.
let servo_miss = abs(servo_out_v - target)
if servo_miss > 10m
  echo "Error: the servo left OUT at $&servo_out_v V against a target of $&target V"
end

* GAIN
* The small-signal run solves its own operating point again, so it is left out where only the operating point
* is read. An inverted gain is positive feedback at DC, and db() alone keeps only its magnitude, so the figure
* takes the sign of the real part.
if servo_gain
  ac lin 1 1 1
  let gain_ratio = v(out)/v(inp)
  let gain_db = db(gain_ratio)
  if real(gain_ratio) < 0
    let gain_db = -gain_db
  end
  print gain_db
end

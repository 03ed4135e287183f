* Overshoot of the vector step_signal after one step, for .include inside .control, in percent of the step.
* Set first: the variable result (the figure's name) and the vectors step_from (the step's start) and
* step_end (the end of the run).

unlet $result

* LEVELS
let before_from = step_from - 20n
let after_from = step_end - 0.1*(step_end - step_from)
meas tran level_before avg step_signal from=$&before_from to=$&step_from
meas tran level_after avg step_signal from=$&after_from to=$&step_end
let step_size = level_after - level_before
meas tran highest max step_signal from=$&step_from to=$&step_end
meas tran lowest min step_signal from=$&step_from to=$&step_end

* PEAK BEYOND THE FINAL LEVEL
* The peak is taken in the direction of the step, so a falling step reads its undershoot.
if abs(step_size) < 1e-4
  echo "Error: $result: the signal did not step"
else
  if step_size > 0
    let $result = 100*(highest - level_after)/step_size
  else
    let $result = 100*(lowest - level_after)/step_size
  end
  print $result
end

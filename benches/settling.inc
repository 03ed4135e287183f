* Settling time of the vector settle_signal after one edge, for .include inside .control.
* Set first: the variables label (unique in the run) and result (the figure's name), and the
* vectors edge_mid, average_from, window_end, settle_band and least_excursion.

unlet $result

* WINDOW
* ngspice averages over whatever part of a window exists, so a window past the run is refused. The run's last
* point can sit a rounding error short of the end time it was given, so 1 ps of slack is allowed.
if window_end > time[length(time) - 1] + 1p
  echo "Error: $label: the window ends after the run"
else

* FINAL VALUE AND ERROR
* Every measure name carries the label, because a failed meas would keep an earlier edge's value.
  meas tran final_$label avg settle_signal from=$&average_from to=$&window_end
  let error_$label = abs(settle_signal - final_$label)
  meas tran residue_$label max error_$label from=$&average_from to=$&window_end
  meas tran excursion_$label max error_$label from=$&edge_mid to=$&window_end

* LAST EXIT FROM THE BAND
  if residue_$label >= settle_band
    echo "Error: $label: the signal is still outside the settling band at the end of its window"
  else
    if excursion_$label < least_excursion
      echo "Error: $label: the signal never moved by the expected step"
    else
      if excursion_$label < settle_band
        let $result = 0
      else
        meas tran exit_$label when error_$label=$&settle_band fall=last from=$&edge_mid to=$&window_end
        let $result = (exit_$label - edge_mid)*1e9
      end
      print $result
    end
  end
end

* Settling of edge_signal (OUT less a fixed level) after one CHOP edge to within chop_band of the sample that
* ends its half period, for .include inside .control. Set first: the variables label (unique in the run) and
* result (the figure's name), and the vectors edge_signal, edge_mid, window_end, guard_from, chop_band and
* settled_edges, which counts the edges that gave a figure.

unlet $result

* FINAL SAMPLE AND ERROR
* Every measure name carries the label, because a failed meas would keep an earlier edge's value. Each one is
* set first to a value that fails its check, so a meas that fails here stops the edge as well.
let residue_$label = 1
let excursion_$label = 1
let exit_$label = -1
meas tran final_$label find edge_signal at=$&window_end
let error_$label = abs(edge_signal - final_$label)
meas tran residue_$label max error_$label from=$&guard_from to=$&window_end
meas tran excursion_$label max error_$label from=$&edge_mid to=$&window_end

* LAST EXIT FROM THE BAND
* OUT meets its own final sample where the window ends, so it must also stay in the band over the guard
* stretch before that. Without it, OUT still moving would read as settled just before the next edge.
let edge_result = -1
if residue_$label >= chop_band
  echo "Error: $label: OUT is not within the band over the end of its half period"
else
  if excursion_$label < chop_band
    let edge_result = 0
  else
    meas tran exit_$label when error_$label=$&chop_band fall=last from=$&edge_mid to=$&window_end
    let edge_result = (exit_$label - edge_mid)*1e9
  end
  if edge_result < 0
    echo "Error: $label: no exit from the band was found"
  else
    let $result = edge_result
    let settled_edges = settled_edges + 1
    print $result
  end
end

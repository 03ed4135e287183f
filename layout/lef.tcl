# Magic writes the LEF abstract of the drawn core: every labelled shape a pin, the rest obstruction.
gds readonly true
gds read build/layout/frelto.gds
load frelto
select top cell
port makeall
lef write build/layout/frelto.lef -hide
quit -noprompt

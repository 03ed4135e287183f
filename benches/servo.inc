* DC SERVO
* At DC the inductor closes the loop through vshift, so OUT sits at INN plus the shift.
* At 1 Hz it opens the loop while the 1 F capacitor holds INN, which leaves the open-loop gain.
lservo out servo_shifted 1G
vshift servo_shifted inn 0
cservo inn 0 1

# Stability bench re-biases the follower at ss_cold

## Seen
At ss_cold the stab bench reported 5.7 mA of DC current in port 2 and a supply current of 13.2 mA, against 0.01 mA and 9.1 mA at tt.

## Cause
The bench set port 2's DC value with one secant step between 0.4 and 0.6 V. OUT sits at 0.22 V at ss_cold, and above that level the follower's sink leaves saturation, so the line through the two points missed OUT's own level by far.

## Fix
The bench now starts from 0.2 and 0.6 V and takes up to six secant steps, stopping once the port current no longer changes. Port 2 then carries 0.001 to 0.005 uA at tt, ss_cold, ss_hot and ff_cold, and the supply current equals the ac bench's.

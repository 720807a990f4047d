# Seltrim design failures

Each failure met while building the loop is kept here with its symptom, its cause and the fix that was made.

## 1 Behavioural loop

### 1.1 Singular matrix in the behavioural ring
- Symptom: the behavioural loop stopped at the operating point with a singular matrix on the ring nodes.
- Cause: the stand-in stages drive their nodes with current sources alone, and the band capacitance was a
  ddt() current, so the nodes had no DC path.
- Fix: node capacitance C0 as a plain capacitor, the band part as ddt(), and a 1 Gohm leak on each node.

### 1.2 Parameter names taken by the simulator
- Symptom: the behavioural V-to-I failed to parse.
- Cause: its parameters were named floor and s, which ngspice reads as its own function names.
- Fix: renamed to fl and gain.

# Start-up bench on long supply ramps

Two things went wrong when the start-up bench gained its 100 ns ramp and the crossings. First, the bias start-up was taken from the supply currents, and after the 100 ns ramp at fast these kept moving for 1.5 us: the cathodes start at 0 V and recharge through MQ, and on the way each pixel's sense inverter draws crowbar current. The figure is now taken from `ipu` and `idl` where they leave a second bias that the deck loads with a pull-up and a delay line, through 0 V sources that only measure.

Second, ngspice lost its time step on `pd` at a few points of the 10 us ramps (fast, fast and cold, typical with either passives corner), and any small change of the deck moved or removed the point. A 1 TOhm shunt to ground on every node and a 1 us VDD ramp in the VDDH-first case let all seven corners and crossings through. The cause inside the models was not isolated.

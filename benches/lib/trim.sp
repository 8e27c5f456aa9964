* ---------------------------------------------------------------------------
* trim.sp   Trim pins at VIN levels from two code nodes
* ---------------------------------------------------------------------------
* The bench drives the nodes code1 and code2 with the two tails' codes, 0 to 7,
* and names its supply vin. The pins follow VIN, also up a ramp.

.func trim_bit(code, b) {floor(code / 2 ** b) - 2 * floor(code / 2 ** (b + 1))}

* first tail, bit 0 first
Bt1b0  tail1_trim0  0  V = v(vin) * trim_bit(v(code1), 0)
Bt1b1  tail1_trim1  0  V = v(vin) * trim_bit(v(code1), 1)
Bt1b2  tail1_trim2  0  V = v(vin) * trim_bit(v(code1), 2)

* second tail, bit 0 first
Bt2b0  tail2_trim0  0  V = v(vin) * trim_bit(v(code2), 0)
Bt2b1  tail2_trim1  0  V = v(vin) * trim_bit(v(code2), 1)
Bt2b2  tail2_trim2  0  V = v(vin) * trim_bit(v(code2), 2)

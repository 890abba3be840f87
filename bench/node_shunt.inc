* WILCA node shunt
* A 1 Gohm shunt on every node eases convergence through the conversions. Its gain error on a DAC
* top plate stays below 0.01 percent over a conversion, and it draws about 3 uA from VDD and VREF,
* so the standby deck leaves it out.
.option rshunt=1e9

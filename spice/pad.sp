* DQ bond pad and ESD load
.subckt pad pad vss
Cpad pad vss {200f*cscale} $ pad and ESD, no diode model in the PDK
.ends pad

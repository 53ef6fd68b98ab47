* Supply power measurement
* Average the IP's supply current once the reference and the loop have settled.
.meas tran supply_ua avg par('i(vpwr)*1e6') from=300u to=400u
.meas tran power_uw param='supply_ua*vdd'

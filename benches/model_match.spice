WENDRA model: source, coil, pads and fixed shunt at 433 MHz, one test current each
.include benches/board.spice

* ANTENNA AND COIL, SEEN FROM THE PINS
XANT CP CN 0 wendra_antenna
IANT CN CP dc 0 ac 1

* PADS
XPAD PP PN 0 wendra_pads
IPAD PN PP dc 0 ac 1

* FIXED SHUNT
* The 1 GOhm legs only give the floating capacitor an operating point.
XMATCH MP MN wendra_match
RMP MP 0 1g
RMN MN 0 1g
IMATCH MN MP dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 433meg 433meg
let zsource_re = real(v(CP) - v(CN))
let zsource_im = imag(v(CP) - v(CN))
let ypads_re = real(1/(v(PP) - v(PN)))
let ypads_im = imag(1/(v(PP) - v(PN)))
let yshunt_re = real(1/(v(MP) - v(MN)))
let yshunt_im = imag(1/(v(MP) - v(MN)))
wrdata match.dat zsource_re zsource_im ypads_re ypads_im yshunt_re yshunt_im
.endc
.end

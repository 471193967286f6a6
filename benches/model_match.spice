WENDRA model: source, coil and pads at 433 MHz, one test current each
.include benches/board.spice

* ANTENNA AND COIL, SEEN FROM THE PINS
XANT CP CN 0 wendra_antenna
IANT CN CP dc 0 ac 1

* PADS
XPAD PP PN 0 wendra_pads
IPAD PN PP dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 433meg 433meg
let zsource_re = real(v(CP) - v(CN))
let zsource_im = imag(v(CP) - v(CN))
let ypads_re = real(1/(v(PP) - v(PN)))
let ypads_im = imag(1/(v(PP) - v(PN)))
wrdata match.dat zsource_re zsource_im ypads_re ypads_im
.endc
.end

* overstress test, plain elements and a wiring capacitor across 2.7 V
.model nch nmos level=1 vto=0.5 kp=100u
.model dio d is=1e-15
.include cells.spice

VGA ga 0 pwl(0 0 1u @A@)
VGB gb 0 pwl(0 0 1u @B@)
VD d 0 0.3
VS s 0 0.1
VB b 0 @BODY@
XDUT GA gb d s B block rval=20k
Rload d 0 1k
Vfar far 0 -1
Cwire ga far 1f

.tran 10n 1.5u
.control
run
write overstress.raw
.endc
.end

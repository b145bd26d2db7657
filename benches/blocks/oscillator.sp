* Purtick model bench: the ring at one DAC code's control current, every band in turn

.include @HEADER@
.include @NETLIST@
.include @ANALOG@
.include @CORE@
* At the default tolerance the extracted ring at ff_cold stopped with "timestep too small" at a
* band change, so every band sweep runs at 1e-4.
.options num_threads=1 method=trap reltol=1e-4

Vsupply vdd 0 @VDD@

* The bias, DAC and V-to-I only feed the ring its current here, so their operating point at this
* code stands in for them: the current at the stopped ring's V(ictl) and their output resistance.
* Counts of bands 3 to 15 then agreed with the oscillator core's within 8 ppm (tt, code 512) at a
* sixth of its time.
Ictl vdd ictl @CURRENT@
Vnorton norton 0 @V_ICTL@
Rnorton norton ictl @R_OUT@

* en through its driver, which lets the ring move the pin: from an ideal source band 15 read
* 400 ppm slow
Ven_n en_n 0 0
Xd_en vdd 0 en_n en logic_driver
Cw_en en 0 8f

Xcore vdd 0 ictl band_n3 band_n2 band_n1 band_n0 en vco ring_core
@BAND_SOURCES@

.ic v(xcore.xring.n1)=0 v(xcore.xring.n2)=@VDD@ v(xcore.xring.n3)=0

.control
set num_threads=1
tran 20p @STOP@ 0 @MAX_STEP@
wrdata @TITLE@.dat v(vco)
quit
.endc
.end

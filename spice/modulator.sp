* kitad second-order continuous-time delta-sigma modulator
.subckt modulator IN VCM REFP REFN IB1 IB2 CLK DOUT AVDD AVSS DVDD

* loop filter
xint1 IN y2a x1 VCM IB1 AVDD AVSS integrator1
xint2 x1 y2b x2 VCM IB2 AVDD AVSS integrator2

* start-up and recovery hold
* Both Z nodes are held at VCM until VCM is up and the amplifier has had time to start, so the
* integrators cannot wind up while the supply and references ramp. The loop then starts from
* x1 = x2 = VCM. Either Z far outside its swing re-arms the same hold.
xpor VCM x1 x2 AVDD AVSS por

* quantiser and feedback
* D = 1 puts REFP on int1 and the 5/8 tap on int2, which pulls x2 back down
xcmp x2 VCM CLK d db DOUT AVDD AVSS DVDD comparator
xdac d db REFP REFN y2a y2b AVDD AVSS dac
.ends modulator

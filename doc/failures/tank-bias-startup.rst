Main bias stuck at 1 uA after a cold supply ramp
================================================

The first cut of the main reference did not start at ss_1v71_m40 (startup bench): after the supply ramp it settled at
1.05 uA against 14.0 uA for the kicked copy, so bias_pct read 7.5 %. It started at tt and ff_1v89_105.

The start-up device pulled the PMOS gate node pg into the NMOS gate node ng. At -40 C on the slow corner it shorted the
two at 0.62 V, which is below the NMOS threshold there, so the sense device never pulled the start-up node low and the
short held. That is a third operating point of the beta multiplier with the start-up device fully on.

The start-up device now injects from vdd into ng, and pg stays free. Once the reference runs, ng turns the sense
device on and the start-up node falls to about 20 mV. The startup bench then reads 100 % at tt, ss_1v71_m40 and
ff_1v89_105.

* gm_sense's port behaviour for the starts, from the real sensor's operating point
*
* The starts only may stand the sensor by this. While sense_en is high it
* draws from vdd and from the bias mirror's ib_s what the real sensor drew at
* its operating point in the deck's second circuit, and drives weak with that
* operating point's decision. The ib_s load follows the node through the
* sensor's measured port conductance, so the mirror output settles to the
* sensor's level as it would. With sense_en low it draws nothing and holds
* weak low, as the real sensor does (its ib switch floats the pin). The
* sensor's own settling is not modelled; its bench judges that.
.subckt sense_port sense_en ib weak vdd vss supply=1.8 current=0 level=0 conductance=0 draw=0 decision=0

* the enable inverters' threshold, spread over a fifth of the supply
bopen open vss v = min(max((v(sense_en,vss) - {0.4*supply})/{0.2*supply}, 0), 1)

* diode load on ib, then the rest of the sensor's supply current
bib vdd ib i = v(open,vss)*max({current} + {conductance}*({level} - v(ib,vss)), 0)
bdraw vdd vss i = v(open,vss)*max({draw - current}, 0)

* decision through the output inverter
bweak weak_drive vss v = {decision}*v(open,vss)*v(vdd,vss)
rweak weak_drive weak 1k
.ends sense_port

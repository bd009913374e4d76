* Loop gain at a break by Middlebrook's double injection, for the .control section of a bench
* that breaks its loop with
*   vinj LOAD DRIVE dc 0 ac 1   positive node on the load side, negative node on the driver side
*   iinj 0 LOAD dc 0 ac 0       the current injection into the load side
* and sets loop_load, loop_drive (those two nodes), loop_fmin and loop_fmax (the band that must
* hold exactly one 0 dB crossing). It runs the deck's first two ac analyses, so the voltage run
* is ac1 and the current run ac2, and leaves t, tdb and tph in ac2.
* Prints pm_deg, fcross_khz and dc_gain_db (at 10 Hz), or no margin when the band holds no
* crossing or more than one.

* voltage injection
ac dec 40 10 10meg
let tv = -v($loop_drive)/v($loop_load)

* current injection: 1 A into the load side, of which i(vinj) enters the driver through vinj
* (its positive node) and 1 - i(vinj) the load; Ti is the driver's current over the load's
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10 10meg
let ti = i(vinj)/(1 - i(vinj))

* T = (Tv Ti - 1)/(Tv + Ti + 2) holds whatever the impedances on the two sides of the break
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)

* exactly one 0 dB crossing in the band
let band = (frequency ge $loop_fmin) and (frequency le $loop_fmax)
let above = tdb gt 0
let edges = band[1,length(band)-1] * abs(above[1,length(above)-1] - above[0,length(above)-2])
let crossings = mean(edges)*length(edges)
meas ac fcross when tdb=0 cross=1
meas ac phcross find tph at=fcross
let dc_db = tdb[0]
let fcross_khz = fcross/1e3

* lag taken in (0, 360] degrees, so that a loop already past -180 reads a negative margin
let pm_deg = 180 + phcross - 360*(floor(phcross/360) + 1)
if crossings = 1
  echo "pm_deg = $&pm_deg"
  echo "fcross_khz = $&fcross_khz"
  echo "dc_gain_db = $&dc_db"
else
  echo "loop gain crosses 0 dB $&crossings times between $loop_fmin and $loop_fmax: no margin printed"
end

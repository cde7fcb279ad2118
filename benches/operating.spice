* Design values that the benches' guards use

* Half the design supply current, below which a circuit counts as unbiased
.param isupply_min=11.0m

* Detector current at tt, for benches that set the incident amplitude ahead of time
.param idet_nom=3.07u

* The same, for the decks' control sections
.csparam isupply_min={isupply_min}

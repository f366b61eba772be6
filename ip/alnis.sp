.subckt alnis inp inn outp outn iref vcc vss

xbias iref vbn vcc vss alnis_bias
xinbuf inp inn fp fn vbn vcc vss alnis_inbuf
xpredrv fp fn a1p a1n vbn vcc vss alnis_predrv

* ladder passives and one tapped coil per side
* the two coils are separate windings with no coupling between them
xladder a1p a3p a5p a7p a1n a3n a5n a7n vcc vss alnis_ladder
xcoilp a1p a3p a5p a7p alnis_coil
xcoiln a1n a3n a5n a7n alnis_coil

xoutdrv a7p a7n outp outn vbn vcc vss alnis_outdrv

* wire-load estimates between blocks
* vbn runs to every sink, a7 crosses from the coil to the driver
cwfp fp vss 12f
cwfn fn vss 12f
cwa1p a1p vss 5f
cwa1n a1n vss 5f
cwa7p a7p vss 10f
cwa7n a7n vss 10f
cwvbn vbn vss 40f
cwop outp vss 8f
cwon outn vss 8f
.ends alnis

* ------------------------------------------------------------------------------
* front_end.sp     vcm buffer and 50 kOhm source resistance
* ------------------------------------------------------------------------------
* The deck drives src from fe with its own tone source, vtone.

efe    fe     0      vcm    0      1
rsrc   src    vin    50k

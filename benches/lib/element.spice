* ----------------------------------------------------------------------------
* element.spice  Butterworth-Van Dyke piezo element, bench model
* ----------------------------------------------------------------------------

* water fit (default) and gel fit
*   water  cs=2p      cm=731f  lm=1.6m   rm=9.44k
*   gel    cs=1.525p  cm=563f  lm=1.56m  rm=5.9k

* The echo enters as a voltage in series with the motional resistor, copied
* from the bench node echo. Set noisy=0 to keep the motional resistor silent
* in .noise.
.subckt bvd_element elem foil echo cs=2p cm=731f lm=1.6m rm=9.44k noisy=1
cstatic  elem  foil   {cs}
rmotion  elem  nr     {rm} noisy={noisy}
lmotion  nr    nl     {lm}
cmotion  nl    ne     {cm}
eecho    ne    foil   echo 0 1
.ends bvd_element

*ng_script
* Tian's two injections at one probe, each written for loop_margin.tcl. The
* deck sets probe (the zero-volt source in the loop), inject (the current
* source at its load side), driver and load (the nodes on either side of the
* probe) and name (amp1 or amp2).
alter $probe ac = 1
ac dec 40 100 100meg
let va_re = real(v($driver))
let va_im = imag(v($driver))
let vb_re = real(v($load))
let vb_im = imag(v($load))
wrdata loop_{$name}_v.dat va_re va_im vb_re vb_im
alter $probe ac = 0
alter $inject ac = 1
ac dec 40 100 100meg
let ip_re = real(i($probe))
let ip_im = imag(i($probe))
wrdata loop_{$name}_i.dat ip_re ip_im
alter $inject ac = 0

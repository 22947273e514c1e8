* passives.sp  Inductors and capacitors of the top level at the band
* ==============================================================================
.include <<header>>
.include <<inductor>>

* Each part takes 1 A of AC from its own source, so v(p_...) is its impedance.
* The 1 Gohm beside it only gives the DC a path and is taken out afterwards.
<<parts>>

.control
set appendwrite
foreach freq <<frequencies>>
  ac lin 1 $freq $freq
  wrdata passives.txt <<voltages>>
end
.endc
.end

* Vph0: ph0's input (phase, the complement of the wanted level; 127 bits of PRBS7, 64 ones, 64 zeros and a one at 8
* Gb/s, 15 ps edges); PWL written as text, included by blocks/tx_rstring/tx_rstring_tb_taps.sp.
Vph0 ph0_in 0 pwl(
+ 0.0p 0 242.5p 0 257.5p {vdd*dyn} 492.5p {vdd*dyn} 507.5p 0 742.5p 0 757.5p {vdd*dyn} 992.5p {vdd*dyn}
+ 1007.5p 0 1242.5p 0 1257.5p {vdd*dyn} 1492.5p {vdd*dyn} 1507.5p 0 1742.5p 0 1757.5p {vdd*dyn} 1992.5p {vdd*dyn}
+ 2007.5p 0 2242.5p 0 2257.5p {vdd*dyn} 2492.5p {vdd*dyn} 2507.5p 0 2742.5p 0 2757.5p {vdd*dyn} 2992.5p {vdd*dyn}
+ 3007.5p 0 3242.5p 0 3257.5p {vdd*dyn} 3492.5p {vdd*dyn} 3507.5p 0 3742.5p 0 3757.5p {vdd*dyn} 3992.5p {vdd*dyn}
+ 4007.5p 0 4242.5p 0 4257.5p {vdd*dyn} 4492.5p {vdd*dyn} 4507.5p 0 4742.5p 0 4757.5p {vdd*dyn} 4992.5p {vdd*dyn}
+ 5007.5p 0 5242.5p 0 5257.5p {vdd*dyn} 5492.5p {vdd*dyn} 5507.5p 0 5742.5p 0 5757.5p {vdd*dyn} 5992.5p {vdd*dyn}
+ 6007.5p 0 6242.5p 0 6257.5p {vdd*dyn} 6492.5p {vdd*dyn} 6507.5p 0 6742.5p 0 6757.5p {vdd*dyn} 6992.5p {vdd*dyn}
+ 7007.5p 0 7242.5p 0 7257.5p {vdd*dyn} 7492.5p {vdd*dyn} 7507.5p 0 7742.5p 0 7757.5p {vdd*dyn} 7992.5p {vdd*dyn}
+ 8007.5p 0 8242.5p 0 8257.5p {vdd*dyn} 8492.5p {vdd*dyn} 8507.5p 0 8742.5p 0 8757.5p {vdd*dyn} 8992.5p {vdd*dyn}
+ 9007.5p 0 9242.5p 0 9257.5p {vdd*dyn} 9492.5p {vdd*dyn} 9507.5p 0 9742.5p 0 9757.5p {vdd*dyn} 9992.5p {vdd*dyn}
+ 10007.5p 0 10242.5p 0 10257.5p {vdd*dyn} 10492.5p {vdd*dyn} 10507.5p 0 10742.5p 0 10757.5p {vdd*dyn} 10992.5p {vdd*dyn}
+ 11007.5p 0 11242.5p 0 11257.5p {vdd*dyn} 11492.5p {vdd*dyn} 11507.5p 0 11742.5p 0 11757.5p {vdd*dyn} 11992.5p {vdd*dyn}
+ 12007.5p 0 12242.5p 0 12257.5p {vdd*dyn} 12492.5p {vdd*dyn} 12507.5p 0 12742.5p 0 12757.5p {vdd*dyn} 12992.5p {vdd*dyn}
+ 13007.5p 0 13242.5p 0 13257.5p {vdd*dyn} 13492.5p {vdd*dyn} 13507.5p 0 13742.5p 0 13757.5p {vdd*dyn} 13992.5p {vdd*dyn}
+ 14007.5p 0 14242.5p 0 14257.5p {vdd*dyn} 14492.5p {vdd*dyn} 14507.5p 0 14742.5p 0 14757.5p {vdd*dyn} 14992.5p {vdd*dyn}
+ 15007.5p 0 15242.5p 0 15257.5p {vdd*dyn} 15492.5p {vdd*dyn} 15507.5p 0 15742.5p 0 15757.5p {vdd*dyn} 15992.5p {vdd*dyn}
+ 16007.5p 0 16242.5p 0 16257.5p {vdd*dyn} 16492.5p {vdd*dyn} 16507.5p 0 16742.5p 0 16757.5p {vdd*dyn} 16992.5p {vdd*dyn}
+ 17007.5p 0 17242.5p 0 17257.5p {vdd*dyn} 17492.5p {vdd*dyn} 17507.5p 0 17742.5p 0 17757.5p {vdd*dyn} 17992.5p {vdd*dyn}
+ 18007.5p 0 18242.5p 0 18257.5p {vdd*dyn} 18492.5p {vdd*dyn} 18507.5p 0 18742.5p 0 18757.5p {vdd*dyn} 18992.5p {vdd*dyn}
+ 19007.5p 0 19242.5p 0 19257.5p {vdd*dyn} 19492.5p {vdd*dyn} 19507.5p 0 19742.5p 0 19757.5p {vdd*dyn} 19992.5p {vdd*dyn}
+ 20007.5p 0 20242.5p 0 20257.5p {vdd*dyn} 20492.5p {vdd*dyn} 20507.5p 0 20742.5p 0 20757.5p {vdd*dyn} 20992.5p {vdd*dyn}
+ 21007.5p 0 21242.5p 0 21257.5p {vdd*dyn} 21492.5p {vdd*dyn} 21507.5p 0 21742.5p 0 21757.5p {vdd*dyn} 21992.5p {vdd*dyn}
+ 22007.5p 0 22242.5p 0 22257.5p {vdd*dyn} 22492.5p {vdd*dyn} 22507.5p 0 22742.5p 0 22757.5p {vdd*dyn} 22992.5p {vdd*dyn}
+ 23007.5p 0 23242.5p 0 23257.5p {vdd*dyn} 23492.5p {vdd*dyn} 23507.5p 0 23742.5p 0 23757.5p {vdd*dyn} 23992.5p {vdd*dyn}
+ 24007.5p 0 24242.5p 0 24257.5p {vdd*dyn} 24492.5p {vdd*dyn} 24507.5p 0 24742.5p 0 24757.5p {vdd*dyn} 24992.5p {vdd*dyn}
+ 25007.5p 0 25242.5p 0 25257.5p {vdd*dyn} 25492.5p {vdd*dyn} 25507.5p 0 25742.5p 0 25757.5p {vdd*dyn} 25992.5p {vdd*dyn}
+ 26007.5p 0 26242.5p 0 26257.5p {vdd*dyn} 26492.5p {vdd*dyn} 26507.5p 0 26742.5p 0 26757.5p {vdd*dyn} 26992.5p {vdd*dyn}
+ 27007.5p 0 27242.5p 0 27257.5p {vdd*dyn} 27492.5p {vdd*dyn} 27507.5p 0 27742.5p 0 27757.5p {vdd*dyn} 27992.5p {vdd*dyn}
+ 28007.5p 0 28242.5p 0 28257.5p {vdd*dyn} 28492.5p {vdd*dyn} 28507.5p 0 28742.5p 0 28757.5p {vdd*dyn} 28992.5p {vdd*dyn}
+ 29007.5p 0 29242.5p 0 29257.5p {vdd*dyn} 29492.5p {vdd*dyn} 29507.5p 0 29742.5p 0 29757.5p {vdd*dyn} 29992.5p {vdd*dyn}
+ 30007.5p 0 30242.5p 0 30257.5p {vdd*dyn} 30492.5p {vdd*dyn} 30507.5p 0 30742.5p 0 30757.5p {vdd*dyn} 30992.5p {vdd*dyn}
+ 31007.5p 0 31242.5p 0 31257.5p {vdd*dyn} 31492.5p {vdd*dyn} 31507.5p 0 31742.5p 0 31757.5p {vdd*dyn} 31992.5p {vdd*dyn}
+ 32007.5p 0 32242.5p 0 32257.5p {vdd*dyn} 32492.5p {vdd*dyn} 32507.5p 0)

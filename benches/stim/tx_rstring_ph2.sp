* Vph2: ph2's input (phase, the complement of the wanted level; 127 bits of PRBS7, 64 ones, 64 zeros and a one at 8
* Gb/s, 15 ps edges); PWL written as text, included by blocks/tx_rstring/tx_rstring_tb_taps.sp.
Vph2 ph2_in 0 pwl(
+ 0.0p {vdd} 242.5p {vdd} 257.5p {vdd*(1-dyn)} 492.5p {vdd*(1-dyn)} 507.5p {vdd} 742.5p {vdd} 757.5p {vdd*(1-dyn)} 992.5p {vdd*(1-dyn)}
+ 1007.5p {vdd} 1242.5p {vdd} 1257.5p {vdd*(1-dyn)} 1492.5p {vdd*(1-dyn)} 1507.5p {vdd} 1742.5p {vdd} 1757.5p {vdd*(1-dyn)} 1992.5p {vdd*(1-dyn)}
+ 2007.5p {vdd} 2242.5p {vdd} 2257.5p {vdd*(1-dyn)} 2492.5p {vdd*(1-dyn)} 2507.5p {vdd} 2742.5p {vdd} 2757.5p {vdd*(1-dyn)} 2992.5p {vdd*(1-dyn)}
+ 3007.5p {vdd} 3242.5p {vdd} 3257.5p {vdd*(1-dyn)} 3492.5p {vdd*(1-dyn)} 3507.5p {vdd} 3742.5p {vdd} 3757.5p {vdd*(1-dyn)} 3992.5p {vdd*(1-dyn)}
+ 4007.5p {vdd} 4242.5p {vdd} 4257.5p {vdd*(1-dyn)} 4492.5p {vdd*(1-dyn)} 4507.5p {vdd} 4742.5p {vdd} 4757.5p {vdd*(1-dyn)} 4992.5p {vdd*(1-dyn)}
+ 5007.5p {vdd} 5242.5p {vdd} 5257.5p {vdd*(1-dyn)} 5492.5p {vdd*(1-dyn)} 5507.5p {vdd} 5742.5p {vdd} 5757.5p {vdd*(1-dyn)} 5992.5p {vdd*(1-dyn)}
+ 6007.5p {vdd} 6242.5p {vdd} 6257.5p {vdd*(1-dyn)} 6492.5p {vdd*(1-dyn)} 6507.5p {vdd} 6742.5p {vdd} 6757.5p {vdd*(1-dyn)} 6992.5p {vdd*(1-dyn)}
+ 7007.5p {vdd} 7242.5p {vdd} 7257.5p {vdd*(1-dyn)} 7492.5p {vdd*(1-dyn)} 7507.5p {vdd} 7742.5p {vdd} 7757.5p {vdd*(1-dyn)} 7992.5p {vdd*(1-dyn)}
+ 8007.5p {vdd} 8242.5p {vdd} 8257.5p {vdd*(1-dyn)} 8492.5p {vdd*(1-dyn)} 8507.5p {vdd} 8742.5p {vdd} 8757.5p {vdd*(1-dyn)} 8992.5p {vdd*(1-dyn)}
+ 9007.5p {vdd} 9242.5p {vdd} 9257.5p {vdd*(1-dyn)} 9492.5p {vdd*(1-dyn)} 9507.5p {vdd} 9742.5p {vdd} 9757.5p {vdd*(1-dyn)} 9992.5p {vdd*(1-dyn)}
+ 10007.5p {vdd} 10242.5p {vdd} 10257.5p {vdd*(1-dyn)} 10492.5p {vdd*(1-dyn)} 10507.5p {vdd} 10742.5p {vdd} 10757.5p {vdd*(1-dyn)} 10992.5p {vdd*(1-dyn)}
+ 11007.5p {vdd} 11242.5p {vdd} 11257.5p {vdd*(1-dyn)} 11492.5p {vdd*(1-dyn)} 11507.5p {vdd} 11742.5p {vdd} 11757.5p {vdd*(1-dyn)} 11992.5p {vdd*(1-dyn)}
+ 12007.5p {vdd} 12242.5p {vdd} 12257.5p {vdd*(1-dyn)} 12492.5p {vdd*(1-dyn)} 12507.5p {vdd} 12742.5p {vdd} 12757.5p {vdd*(1-dyn)} 12992.5p {vdd*(1-dyn)}
+ 13007.5p {vdd} 13242.5p {vdd} 13257.5p {vdd*(1-dyn)} 13492.5p {vdd*(1-dyn)} 13507.5p {vdd} 13742.5p {vdd} 13757.5p {vdd*(1-dyn)} 13992.5p {vdd*(1-dyn)}
+ 14007.5p {vdd} 14242.5p {vdd} 14257.5p {vdd*(1-dyn)} 14492.5p {vdd*(1-dyn)} 14507.5p {vdd} 14742.5p {vdd} 14757.5p {vdd*(1-dyn)} 14992.5p {vdd*(1-dyn)}
+ 15007.5p {vdd} 15242.5p {vdd} 15257.5p {vdd*(1-dyn)} 15492.5p {vdd*(1-dyn)} 15507.5p {vdd} 15742.5p {vdd} 15757.5p {vdd*(1-dyn)} 15992.5p {vdd*(1-dyn)}
+ 16007.5p {vdd} 16242.5p {vdd} 16257.5p {vdd*(1-dyn)} 16492.5p {vdd*(1-dyn)} 16507.5p {vdd} 16742.5p {vdd} 16757.5p {vdd*(1-dyn)} 16992.5p {vdd*(1-dyn)}
+ 17007.5p {vdd} 17242.5p {vdd} 17257.5p {vdd*(1-dyn)} 17492.5p {vdd*(1-dyn)} 17507.5p {vdd} 17742.5p {vdd} 17757.5p {vdd*(1-dyn)} 17992.5p {vdd*(1-dyn)}
+ 18007.5p {vdd} 18242.5p {vdd} 18257.5p {vdd*(1-dyn)} 18492.5p {vdd*(1-dyn)} 18507.5p {vdd} 18742.5p {vdd} 18757.5p {vdd*(1-dyn)} 18992.5p {vdd*(1-dyn)}
+ 19007.5p {vdd} 19242.5p {vdd} 19257.5p {vdd*(1-dyn)} 19492.5p {vdd*(1-dyn)} 19507.5p {vdd} 19742.5p {vdd} 19757.5p {vdd*(1-dyn)} 19992.5p {vdd*(1-dyn)}
+ 20007.5p {vdd} 20242.5p {vdd} 20257.5p {vdd*(1-dyn)} 20492.5p {vdd*(1-dyn)} 20507.5p {vdd} 20742.5p {vdd} 20757.5p {vdd*(1-dyn)} 20992.5p {vdd*(1-dyn)}
+ 21007.5p {vdd} 21242.5p {vdd} 21257.5p {vdd*(1-dyn)} 21492.5p {vdd*(1-dyn)} 21507.5p {vdd} 21742.5p {vdd} 21757.5p {vdd*(1-dyn)} 21992.5p {vdd*(1-dyn)}
+ 22007.5p {vdd} 22242.5p {vdd} 22257.5p {vdd*(1-dyn)} 22492.5p {vdd*(1-dyn)} 22507.5p {vdd} 22742.5p {vdd} 22757.5p {vdd*(1-dyn)} 22992.5p {vdd*(1-dyn)}
+ 23007.5p {vdd} 23242.5p {vdd} 23257.5p {vdd*(1-dyn)} 23492.5p {vdd*(1-dyn)} 23507.5p {vdd} 23742.5p {vdd} 23757.5p {vdd*(1-dyn)} 23992.5p {vdd*(1-dyn)}
+ 24007.5p {vdd} 24242.5p {vdd} 24257.5p {vdd*(1-dyn)} 24492.5p {vdd*(1-dyn)} 24507.5p {vdd} 24742.5p {vdd} 24757.5p {vdd*(1-dyn)} 24992.5p {vdd*(1-dyn)}
+ 25007.5p {vdd} 25242.5p {vdd} 25257.5p {vdd*(1-dyn)} 25492.5p {vdd*(1-dyn)} 25507.5p {vdd} 25742.5p {vdd} 25757.5p {vdd*(1-dyn)} 25992.5p {vdd*(1-dyn)}
+ 26007.5p {vdd} 26242.5p {vdd} 26257.5p {vdd*(1-dyn)} 26492.5p {vdd*(1-dyn)} 26507.5p {vdd} 26742.5p {vdd} 26757.5p {vdd*(1-dyn)} 26992.5p {vdd*(1-dyn)}
+ 27007.5p {vdd} 27242.5p {vdd} 27257.5p {vdd*(1-dyn)} 27492.5p {vdd*(1-dyn)} 27507.5p {vdd} 27742.5p {vdd} 27757.5p {vdd*(1-dyn)} 27992.5p {vdd*(1-dyn)}
+ 28007.5p {vdd} 28242.5p {vdd} 28257.5p {vdd*(1-dyn)} 28492.5p {vdd*(1-dyn)} 28507.5p {vdd} 28742.5p {vdd} 28757.5p {vdd*(1-dyn)} 28992.5p {vdd*(1-dyn)}
+ 29007.5p {vdd} 29242.5p {vdd} 29257.5p {vdd*(1-dyn)} 29492.5p {vdd*(1-dyn)} 29507.5p {vdd} 29742.5p {vdd} 29757.5p {vdd*(1-dyn)} 29992.5p {vdd*(1-dyn)}
+ 30007.5p {vdd} 30242.5p {vdd} 30257.5p {vdd*(1-dyn)} 30492.5p {vdd*(1-dyn)} 30507.5p {vdd} 30742.5p {vdd} 30757.5p {vdd*(1-dyn)} 30992.5p {vdd*(1-dyn)}
+ 31007.5p {vdd} 31242.5p {vdd} 31257.5p {vdd*(1-dyn)} 31492.5p {vdd*(1-dyn)} 31507.5p {vdd} 31742.5p {vdd} 31757.5p {vdd*(1-dyn)} 31992.5p {vdd*(1-dyn)}
+ 32007.5p {vdd} 32242.5p {vdd} 32257.5p {vdd*(1-dyn)} 32492.5p {vdd*(1-dyn)} 32507.5p {vdd})

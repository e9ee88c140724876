// chargesheet inputs sha256 9ed1ca4972f335de3d9c02dfcf2e14e93105b4462b4a457db99fd5e1f377f2a7
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "shift")
 (VENDOR "chargesheet")
 (PROGRAM "chargesheet consume/sdf.tcl, delays by OpenSTA")
 (VERSION "0.1")
 (DIVIDER /)
 (VOLTAGE 1.8:1.8:1.8)
 (PROCESS "tt")
 (TEMPERATURE 25.0:25.0:25.0)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "shift")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT e u_en/A (0.000000:0.000000:0.000000))
    (INTERCONNECT f inst0/A2 (0.000000:0.000000:0.000000))
    (INTERCONNECT f inst2/B1 (0.000000:0.000000:0.000000))
    (INTERCONNECT f inst4/A2 (0.000000:0.000000:0.000000))
    (INTERCONNECT a inst2/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT b inst0/B1 (0.000000:0.000000:0.000000))
    (INTERCONNECT b inst2/B2 (0.000000:0.000000:0.000000))
    (INTERCONNECT c inst0/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT c inst4/B1 (0.000000:0.000000:0.000000))
    (INTERCONNECT d inst4/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst0/Y inst1/A (0.000000:0.000000:0.000000))
    (INTERCONNECT inst0/Y inst6/C (0.000000:0.000000:0.000000))
    (INTERCONNECT inst1/Y y2 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst2/Y inst3/A (0.000000:0.000000:0.000000))
    (INTERCONNECT inst2/Y inst6/B (0.000000:0.000000:0.000000))
    (INTERCONNECT inst3/Y y1 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst4/Y inst5/A (0.000000:0.000000:0.000000))
    (INTERCONNECT inst4/Y inst6/A (0.000000:0.000000:0.000000))
    (INTERCONNECT inst5/Y y3 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst6/Y y4 (0.000000:0.000000:0.000000))
    (INTERCONNECT u_en/Y inst0/B2 (0.000000:0.000000:0.000000))
    (INTERCONNECT u_en/Y inst2/A2 (0.000000:0.000000:0.000000))
    (INTERCONNECT u_en/Y inst4/B2 (0.000000:0.000000:0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst0)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.164868:0.185798:0.185798) (0.091533:0.100700:0.100700))
    (IOPATH A2 Y (0.173040:0.192577:0.192577) (0.091892:0.101009:0.101009))
    (IOPATH B1 Y (0.135090:0.156002:0.156002) (0.067851:0.077147:0.077147))
    (IOPATH B2 Y (0.128020:0.148218:0.148218) (0.061482:0.071620:0.071620))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.164868:0.185798:0.185798) (0.082804:0.092190:0.092190))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.147555:0.168646:0.168646) (0.082242:0.091637:0.091637))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.128046:0.144533:0.144533) (0.091533:0.100700:0.100700))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.173040:0.192577:0.192577) (0.083231:0.092506:0.092506))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.162805:0.183465:0.183465) (0.082557:0.091835:0.091835))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.137277:0.152914:0.152914) (0.091892:0.101009:0.101009))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.135090:0.156002:0.156002) (0.067851:0.077147:0.077147))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.117566:0.138789:0.138789) (0.067438:0.076730:0.076730))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.097573:0.113740:0.113740) (0.067108:0.076416:0.076416))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.128020:0.148218:0.148218) (0.061482:0.071620:0.071620))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.118176:0.139528:0.139528) (0.061193:0.071322:0.071322))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.089285:0.104867:0.104867) (0.060933:0.071040:0.071040))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.065827:0.079649:0.079649) (0.059747:0.072885:0.072885))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst2)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.164728:0.184978:0.184978) (0.089399:0.100914:0.100914))
    (IOPATH A2 Y (0.157900:0.177474:0.177474) (0.081401:0.094198:0.094198))
    (IOPATH B1 Y (0.134950:0.155182:0.155182) (0.065652:0.077364:0.077364))
    (IOPATH B2 Y (0.142692:0.161632:0.161632) (0.067121:0.078423:0.078423))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.164728:0.184978:0.184978) (0.080617:0.092410:0.092410))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.147414:0.167819:0.167819) (0.080052:0.091856:0.091856))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.127936:0.143887:0.143887) (0.089399:0.100914:0.100914))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.157900:0.177474:0.177474) (0.072862:0.085818:0.085818))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.148172:0.168793:0.168793) (0.072201:0.085158:0.085158))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.121150:0.136950:0.136950) (0.081401:0.094198:0.094198))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.134950:0.155182:0.155182) (0.065652:0.077364:0.077364))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.117424:0.137958:0.137958) (0.065239:0.076947:0.076947))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.097465:0.113107:0.113107) (0.064905:0.076634:0.076634))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.142692:0.161632:0.161632) (0.067121:0.078423:0.078423))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.132651:0.152713:0.152713) (0.066837:0.078131:0.078131))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.105142:0.119787:0.119787) (0.066449:0.077750:0.077750))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.065644:0.079724:0.079724) (0.059718:0.072714:0.072714))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst4)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.163038:0.181626:0.181626) (0.088742:0.100166:0.100166))
    (IOPATH A2 Y (0.171332:0.188683:0.188683) (0.089140:0.100479:0.100479))
    (IOPATH B1 Y (0.133262:0.151833:0.151833) (0.064970:0.076606:0.076606))
    (IOPATH B2 Y (0.126313:0.144323:0.144323) (0.058873:0.071114:0.071114))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.163038:0.181626:0.181626) (0.079945:0.091644:0.091644))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.145712:0.164442:0.164442) (0.079379:0.091090:0.091090))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.126605:0.141247:0.141247) (0.088742:0.100166:0.100166))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.171332:0.188683:0.188683) (0.080418:0.091966:0.091966))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.160999:0.179347:0.179347) (0.079740:0.091296:0.091296))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.135911:0.149797:0.149797) (0.089140:0.100479:0.100479))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.133262:0.151833:0.151833) (0.064970:0.076606:0.076606))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.115711:0.134559:0.134559) (0.064558:0.076189:0.076189))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.096160:0.110518:0.110518) (0.064222:0.075875:0.075875))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.126313:0.144323:0.144323) (0.058873:0.071114:0.071114))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.116367:0.135399:0.135399) (0.058587:0.070817:0.070817))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.087987:0.101906:0.101906) (0.058327:0.070534:0.070534))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.064451:0.079463:0.079463) (0.059359:0.072040:0.072040))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst6)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.075680:0.092177:0.092177) (0.106165:0.126135:0.126135))
    (IOPATH B Y (0.086098:0.102903:0.102903) (0.112097:0.131138:0.131138))
    (IOPATH C Y (0.092139:0.109673:0.109673) (0.110899:0.125828:0.125828))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_8")
  (INSTANCE u_en)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.037403:0.041468:0.041468) (0.027843:0.029751:0.029751))
   )
  )
 )
)

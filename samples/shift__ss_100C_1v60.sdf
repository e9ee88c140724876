// chargesheet inputs sha256 dd23eccfbdc3dd07b05c25a6d4cc14747e5a3af6a6a77e361ad0148b6c342814
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "shift")
 (VENDOR "chargesheet")
 (PROGRAM "chargesheet consume/sdf.tcl, delays by OpenSTA")
 (VERSION "0.1")
 (DIVIDER /)
 (VOLTAGE 1.6:1.6:1.6)
 (PROCESS "ss")
 (TEMPERATURE 100.0:100.0:100.0)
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
    (IOPATH A1 Y (0.212869:0.233191:0.233191) (0.139906:0.153638:0.153638))
    (IOPATH A2 Y (0.224186:0.243440:0.243440) (0.144431:0.158157:0.158157))
    (IOPATH B1 Y (0.172166:0.192556:0.192556) (0.100822:0.114416:0.114416))
    (IOPATH B2 Y (0.170410:0.190602:0.190602) (0.098120:0.113112:0.113112))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.212869:0.233191:0.233191) (0.125910:0.139764:0.139764))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.190886:0.211255:0.211255) (0.125242:0.139110:0.139110))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.163771:0.179566:0.179566) (0.139906:0.153638:0.153638))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.224186:0.243440:0.243440) (0.130292:0.144201:0.144201))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.209903:0.230015:0.230015) (0.129476:0.143398:0.143398))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.175339:0.190582:0.190582) (0.144431:0.158157:0.158157))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.172166:0.192556:0.192556) (0.100822:0.114416:0.114416))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.149943:0.170442:0.170442) (0.100316:0.113906:0.113906))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.122502:0.137739:0.137739) (0.099884:0.113488:0.113488))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.170410:0.190602:0.190602) (0.098120:0.113112:0.113112))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.156224:0.177276:0.177276) (0.097736:0.112729:0.112729))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.118196:0.133697:0.133697) (0.097360:0.112322:0.112322))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.093152:0.113410:0.113410) (0.094605:0.119386:0.119386))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst2)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.212585:0.232605:0.232605) (0.136769:0.154067:0.154067))
    (IOPATH A2 Y (0.210177:0.230158:0.230158) (0.133300:0.152339:0.152339))
    (IOPATH B1 Y (0.171881:0.191969:0.191969) (0.097716:0.114834:0.114834))
    (IOPATH B2 Y (0.183004:0.202036:0.202036) (0.102806:0.119730:0.119730))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.212585:0.232605:0.232605) (0.122744:0.140196:0.140196))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.190602:0.210668:0.210668) (0.122073:0.139543:0.139543))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.163550:0.179112:0.179112) (0.136769:0.154067:0.154067))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.210177:0.230158:0.230158) (0.119201:0.138463:0.138463))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.196185:0.216972:0.216972) (0.118390:0.137668:0.137668))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.160695:0.176747:0.176747) (0.133300:0.152339:0.152339))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.171881:0.191969:0.191969) (0.097716:0.114834:0.114834))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.149657:0.169852:0.169852) (0.097211:0.114323:0.114323))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.122290:0.137300:0.137300) (0.096776:0.113906:0.113906))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.183004:0.202036:0.202036) (0.102806:0.119730:0.119730))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.168589:0.188522:0.188522) (0.102434:0.119356:0.119356))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.132063:0.146399:0.146399) (0.101921:0.118847:0.118847))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.092210:0.113554:0.113554) (0.094509:0.119219:0.119219))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst4)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.210264:0.229108:0.229108) (0.135731:0.152967:0.152967))
    (IOPATH A2 Y (0.221719:0.239567:0.239567) (0.140258:0.157487:0.157487))
    (IOPATH B1 Y (0.169552:0.188465:0.188465) (0.096688:0.113754:0.113754))
    (IOPATH B2 Y (0.167940:0.186727:0.186727) (0.094107:0.112465:0.112465))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.210264:0.229108:0.229108) (0.121697:0.139086:0.139086))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.188276:0.207162:0.207162) (0.121024:0.138433:0.138433))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.161745:0.176399:0.176399) (0.135731:0.152967:0.152967))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.221719:0.239567:0.239567) (0.126063:0.143521:0.143521))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.207327:0.225966:0.225966) (0.125243:0.142718:0.142718))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.173385:0.187520:0.187520) (0.140258:0.157487:0.157487))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.169552:0.188465:0.188465) (0.096688:0.113754:0.113754))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.147315:0.166329:0.166329) (0.096184:0.113243:0.113243))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.120549:0.134679:0.134679) (0.095747:0.112825:0.112825))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.167940:0.186727:0.186727) (0.094107:0.112465:0.112465))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.153643:0.173220:0.173220) (0.093724:0.112081:0.112081))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.116339:0.130783:0.130783) (0.093348:0.111674:0.111674))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.091203:0.113189:0.113189) (0.093719:0.118090:0.118090))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst6)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.106184:0.130690:0.130690) (0.173043:0.206860:0.206860))
    (IOPATH B Y (0.119031:0.144951:0.144951) (0.185325:0.215749:0.215749))
    (IOPATH C Y (0.127105:0.153261:0.153261) (0.186814:0.211880:0.211880))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_8")
  (INSTANCE u_en)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.045449:0.049445:0.049445) (0.039644:0.042044:0.042044))
   )
  )
 )
)

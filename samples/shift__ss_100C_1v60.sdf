// chargesheet inputs sha256 295edc3cfaf89c540124f458d35870f58d7190f24388de773c6d8abf9a3ef95e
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
    (IOPATH A1 Y (0.206149:0.226506:0.226506) (0.130144:0.143858:0.143858))
    (IOPATH A2 Y (0.217370:0.236650:0.236650) (0.138530:0.152228:0.152228))
    (IOPATH B1 Y (0.164179:0.184619:0.184619) (0.091465:0.104745:0.104745))
    (IOPATH B2 Y (0.165641:0.185350:0.185350) (0.092154:0.106517:0.106517))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.206149:0.226506:0.226506) (0.116010:0.129908:0.129908))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.184159:0.204562:0.204562) (0.115331:0.129246:0.129246))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.156388:0.172195:0.172195) (0.130144:0.143858:0.143858))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.217370:0.236650:0.236650) (0.124404:0.138284:0.138284))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.203269:0.223407:0.223407) (0.123606:0.137499:0.137499))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.167871:0.183135:0.183135) (0.138530:0.152228:0.152228))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.164179:0.184619:0.184619) (0.091465:0.104745:0.104745))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.141881:0.162438:0.162438) (0.090973:0.104240:0.104240))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.114021:0.129299:0.129299) (0.090507:0.103781:0.103781))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.165641:0.185350:0.185350) (0.092154:0.106517:0.106517))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.151472:0.172040:0.172040) (0.091775:0.106139:0.106139))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.113117:0.128087:0.128087) (0.091398:0.105730:0.105730))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.084060:0.106894:0.106894) (0.088009:0.115784:0.115784))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst2)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.205788:0.225912:0.225912) (0.126994:0.144295:0.144295))
    (IOPATH A2 Y (0.204763:0.224303:0.224303) (0.127231:0.145678:0.145678))
    (IOPATH B1 Y (0.163817:0.184022:0.184022) (0.088417:0.105168:0.105168))
    (IOPATH B2 Y (0.175099:0.194246:0.194246) (0.097285:0.113985:0.113985))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.205788:0.225912:0.225912) (0.112813:0.130351:0.130351))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.183798:0.203967:0.203967) (0.112130:0.129689:0.129689))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.156108:0.171734:0.171734) (0.126994:0.144295:0.144295))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.204763:0.224303:0.224303) (0.113142:0.131811:0.131811))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.190814:0.211176:0.211176) (0.112342:0.131030:0.131030))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.155200:0.170772:0.170772) (0.127231:0.145678:0.145678))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.163817:0.184022:0.184022) (0.088417:0.105168:0.105168))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.141517:0.161838:0.161838) (0.087929:0.104663:0.104663))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.113750:0.128853:0.128853) (0.087461:0.104204:0.104204))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.175099:0.194246:0.194246) (0.097285:0.113985:0.113985))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.160611:0.180658:0.180658) (0.096931:0.113627:0.113627))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.123604:0.138019:0.138019) (0.096377:0.113070:0.113070))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.082498:0.107074:0.107074) (0.087868:0.115618:0.115618))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst4)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.203546:0.222375:0.222375) (0.125925:0.143187:0.143187))
    (IOPATH A2 Y (0.214905:0.232737:0.232737) (0.134317:0.151557:0.151557))
    (IOPATH B1 Y (0.161565:0.180470:0.180470) (0.087386:0.104094:0.104094))
    (IOPATH B2 Y (0.163175:0.181435:0.181435) (0.088121:0.105872:0.105872))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.203546:0.222375:0.222375) (0.111723:0.129227:0.129227))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.181550:0.200421:0.200421) (0.111038:0.128564:0.128564))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.154366:0.168987:0.168987) (0.125925:0.143187:0.143187))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.214905:0.232737:0.232737) (0.120125:0.137604:0.137604))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.200693:0.219320:0.219320) (0.119322:0.136818:0.136818))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.165919:0.180037:0.180037) (0.134317:0.151557:0.151557))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.161565:0.180470:0.180470) (0.087386:0.104094:0.104094))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.139252:0.158266:0.158266) (0.086899:0.103590:0.103590))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.112067:0.126198:0.126198) (0.086431:0.103131:0.103131))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.163175:0.181435:0.181435) (0.088121:0.105872:0.105872))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.148895:0.167948:0.167948) (0.087743:0.105495:0.105495))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.111263:0.125143:0.125143) (0.087366:0.105086:0.105086))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.081971:0.106641:0.106641) (0.086994:0.114364:0.114364))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst6)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.094863:0.120495:0.120495) (0.154516:0.188962:0.188962))
    (IOPATH B Y (0.105855:0.131828:0.131828) (0.173358:0.204006:0.204006))
    (IOPATH C Y (0.113540:0.138059:0.138059) (0.178705:0.204814:0.204814))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_8")
  (INSTANCE u_en)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.043121:0.046131:0.046131) (0.037370:0.039281:0.039281))
   )
  )
 )
)

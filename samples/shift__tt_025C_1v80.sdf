// chargesheet inputs sha256 772787e7376b86f4a8384671e5a86e78abfc3cb4d94fab77899011eecccb0732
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
    (IOPATH A1 Y (0.158970:0.179872:0.179872) (0.083088:0.092059:0.092059))
    (IOPATH A2 Y (0.166926:0.186442:0.186442) (0.087302:0.096268:0.096268))
    (IOPATH B1 Y (0.126773:0.147748:0.147748) (0.061125:0.069717:0.069717))
    (IOPATH B2 Y (0.124754:0.144580:0.144580) (0.057798:0.067185:0.067185))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.158970:0.179872:0.179872) (0.074560:0.083643:0.083643))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.141696:0.162738:0.162738) (0.074022:0.083103:0.083103))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.121301:0.137653:0.137653) (0.083088:0.092059:0.092059))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.166926:0.186442:0.186442) (0.078769:0.087856:0.087856))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.157003:0.177649:0.177649) (0.078117:0.087205:0.087205))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.130260:0.145846:0.145846) (0.087302:0.096268:0.096268))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.126773:0.147748:0.147748) (0.061125:0.069717:0.069717))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.109290:0.130467:0.130467) (0.060770:0.069340:0.069340))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.089287:0.105105:0.105105) (0.060441:0.069017:0.069017))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.124754:0.144580:0.144580) (0.057798:0.067185:0.067185))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.114891:0.135872:0.135872) (0.057519:0.066897:0.066897))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.085834:0.101020:0.101020) (0.057248:0.066609:0.066609))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.059044:0.073282:0.073282) (0.056557:0.071856:0.071856))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst2)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.158939:0.179055:0.179055) (0.081006:0.092268:0.092268))
    (IOPATH A2 Y (0.154511:0.173629:0.173629) (0.077564:0.089602:0.089602))
    (IOPATH B1 Y (0.126741:0.146928:0.146928) (0.059161:0.069918:0.069918))
    (IOPATH B2 Y (0.134725:0.153591:0.153591) (0.063479:0.074311:0.074311))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.158939:0.179055:0.179055) (0.072447:0.083855:0.083855))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.141664:0.161915:0.161915) (0.071908:0.083314:0.083314))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.121277:0.137013:0.137013) (0.081006:0.092268:0.092268))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.154511:0.173629:0.173629) (0.069013:0.081223:0.081223))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.144833:0.165009:0.165009) (0.068358:0.080574:0.080574))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.117665:0.133005:0.133005) (0.077564:0.089602:0.089602))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.126741:0.146928:0.146928) (0.059161:0.069918:0.069918))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.109258:0.129640:0.129640) (0.058812:0.069540:0.069540))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.089263:0.104487:0.104487) (0.058483:0.069217:0.069217))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.134725:0.153591:0.153591) (0.063479:0.074311:0.074311))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.124544:0.144562:0.144562) (0.063219:0.074037:0.074037))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.096821:0.111169:0.111169) (0.062827:0.073639:0.073639))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.058122:0.073455:0.073455) (0.056549:0.071674:0.071674))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst4)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.157152:0.175704:0.175704) (0.080384:0.091538:0.091538))
    (IOPATH A2 Y (0.165229:0.182551:0.182551) (0.084601:0.095748:0.095748))
    (IOPATH B1 Y (0.124948:0.143565:0.143565) (0.058575:0.069217:0.069217))
    (IOPATH B2 Y (0.123057:0.140689:0.140689) (0.055239:0.066688:0.066688))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.157152:0.175704:0.175704) (0.071815:0.083116:0.083116))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.139865:0.158542:0.158542) (0.071277:0.082575:0.082575))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.119879:0.134392:0.134392) (0.080384:0.091538:0.091538))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.165229:0.182551:0.182551) (0.076017:0.087328:0.087328))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.155207:0.173532:0.173532) (0.075364:0.086678:0.086678))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.128904:0.142738:0.142738) (0.084601:0.095748:0.095748))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.124948:0.143565:0.143565) (0.058575:0.069217:0.069217))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.107448:0.126244:0.126244) (0.058227:0.068842:0.068842))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.087911:0.101951:0.101951) (0.057897:0.068518:0.068518))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.123057:0.140689:0.140689) (0.055239:0.066688:0.066688))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.113093:0.131747:0.131747) (0.054963:0.066400:0.066400))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.084544:0.098061:0.098061) (0.054694:0.066112:0.066112))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.057847:0.073057:0.073057) (0.056103:0.070928:0.070928))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst6)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.067961:0.083015:0.083015) (0.095423:0.119080:0.119080))
    (IOPATH B Y (0.076663:0.091959:0.091959) (0.105135:0.125952:0.125952))
    (IOPATH C Y (0.082991:0.097316:0.097316) (0.106543:0.123093:0.123093))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_8")
  (INSTANCE u_en)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.036471:0.039877:0.039877) (0.027216:0.028924:0.028924))
   )
  )
 )
)

// chargesheet inputs sha256 2969dab1baa4c1e3f82e7bc20d1d3d5dd77459c49d312cf6dc0b094664a51316
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "shift")
 (VENDOR "chargesheet")
 (PROGRAM "chargesheet consume/sdf.tcl, delays by OpenSTA")
 (VERSION "0.1")
 (DIVIDER /)
 (VOLTAGE 1.95:1.95:1.95)
 (PROCESS "ff")
 (TEMPERATURE -40.0:-40.0:-40.0)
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
    (IOPATH A1 Y (0.133961:0.163339:0.163339) (0.058353:0.065840:0.065840))
    (IOPATH A2 Y (0.140855:0.168094:0.168094) (0.060821:0.068370:0.068370))
    (IOPATH B1 Y (0.106922:0.136329:0.136329) (0.045005:0.052004:0.052004))
    (IOPATH B2 Y (0.104167:0.131719:0.131719) (0.040304:0.048423:0.048423))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.133961:0.163339:0.163339) (0.053008:0.060504:0.060504))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.119244:0.148880:0.148880) (0.052520:0.059992:0.059992))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.102771:0.125874:0.125874) (0.058353:0.065840:0.065840))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.140855:0.168094:0.168094) (0.055343:0.062970:0.062970))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.132593:0.161604:0.161604) (0.054750:0.062358:0.062358))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.110748:0.132693:0.132693) (0.060821:0.068370:0.068370))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.106922:0.136329:0.136329) (0.045005:0.052004:0.052004))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.092144:0.121852:0.121852) (0.044677:0.051654:0.051654))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.076455:0.098846:0.098846) (0.044435:0.051426:0.051426))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.104167:0.131719:0.131719) (0.040304:0.048423:0.048423))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.096115:0.125508:0.125508) (0.040050:0.048142:0.048142))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.072418:0.093770:0.093770) (0.039843:0.047921:0.047921))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.047543:0.057014:0.057014) (0.038333:0.045473:0.045473))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst2)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.133975:0.163906:0.163906) (0.056863:0.066147:0.066147))
    (IOPATH A2 Y (0.129133:0.157171:0.157171) (0.052303:0.062607:0.062607))
    (IOPATH B1 Y (0.106936:0.136898:0.136898) (0.043616:0.052297:0.052297))
    (IOPATH B2 Y (0.113626:0.141462:0.141462) (0.045828:0.054797:0.054797))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.133975:0.163906:0.163906) (0.051517:0.060812:0.060812))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.119259:0.149452:0.149452) (0.051034:0.060300:0.060300))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.102782:0.126320:0.126320) (0.056863:0.066147:0.066147))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.129133:0.157171:0.157171) (0.046721:0.057190:0.057190))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.121169:0.150985:0.150985) (0.046111:0.056569:0.056569))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.098718:0.121376:0.121376) (0.052303:0.062607:0.062607))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.106936:0.136898:0.136898) (0.043616:0.052297:0.052297))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.092158:0.122427:0.122427) (0.043292:0.051945:0.051945))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.076466:0.099279:0.099279) (0.043047:0.051717:0.051717))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.113626:0.141462:0.141462) (0.045828:0.054797:0.054797))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.105367:0.135090:0.135090) (0.045592:0.054528:0.054528))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.083030:0.104451:0.104451) (0.045292:0.054230:0.054230))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.047397:0.057127:0.057127) (0.038335:0.045515:0.045515))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst4)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.132602:0.159806:0.159806) (0.056434:0.065777:0.065777))
    (IOPATH A2 Y (0.139596:0.164813:0.164813) (0.058883:0.068306:0.068306))
    (IOPATH B1 Y (0.105562:0.132790:0.132790) (0.043199:0.051943:0.051943))
    (IOPATH B2 Y (0.102906:0.128437:0.128437) (0.038477:0.048362:0.048362))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.132602:0.159806:0.159806) (0.051091:0.060440:0.060440))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.117874:0.145315:0.145315) (0.050610:0.059928:0.059928))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.101702:0.123098:0.123098) (0.056434:0.065777:0.065777))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.139596:0.164813:0.164813) (0.053386:0.062905:0.062905))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.131253:0.158109:0.158109) (0.052798:0.062293:0.062293))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.109734:0.130053:0.130053) (0.058883:0.068306:0.068306))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.105562:0.132790:0.132790) (0.043199:0.051943:0.051943))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.090770:0.118275:0.118275) (0.042875:0.051593:0.051593))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.075421:0.096147:0.096147) (0.042627:0.051365:0.051365))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.102906:0.128437:0.128437) (0.038477:0.048362:0.048362))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.094767:0.122005:0.122005) (0.038231:0.048081:0.048081))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.071445:0.091242:0.091242) (0.038024:0.047860:0.047860))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.046740:0.056985:0.056985) (0.038090:0.045177:0.045177))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst6)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.055822:0.065748:0.065748) (0.064969:0.081142:0.081142))
    (IOPATH B Y (0.064070:0.073463:0.073463) (0.070610:0.086068:0.086068))
    (IOPATH C Y (0.069591:0.078821:0.078821) (0.070015:0.081659:0.081659))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_8")
  (INSTANCE u_en)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.032369:0.037255:0.037255) (0.019002:0.020749:0.020749))
   )
  )
 )
)

// chargesheet inputs sha256 631bfb8c765ba00e0386e03bcf665ded3b164c9c97f2f59d24398efb0d9e0cc2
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
    (IOPATH A1 Y (0.139435:0.168874:0.168874) (0.064303:0.072211:0.072211))
    (IOPATH A2 Y (0.146675:0.173942:0.173942) (0.064165:0.071923:0.071923))
    (IOPATH B1 Y (0.115185:0.144715:0.144715) (0.048426:0.056610:0.056610))
    (IOPATH B2 Y (0.106708:0.134520:0.134520) (0.042722:0.051720:0.051720))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.139435:0.168874:0.168874) (0.058420:0.066570:0.066570))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.124515:0.154360:0.154360) (0.057839:0.065996:0.065996))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.109126:0.132622:0.132622) (0.064303:0.072211:0.072211))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.146675:0.173942:0.173942) (0.058419:0.066348:0.066348))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.137953:0.167025:0.167025) (0.057777:0.065699:0.065699))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.117546:0.139771:0.139771) (0.064165:0.071923:0.071923))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.115185:0.144715:0.144715) (0.048426:0.056610:0.056610))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.100189:0.130267:0.130267) (0.048005:0.056175:0.056175))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.084059:0.107324:0.107324) (0.047744:0.055934:0.055934))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.106708:0.134520:0.134520) (0.042722:0.051720:0.051720))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.098720:0.128364:0.128364) (0.042456:0.051427:0.051427))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.075093:0.096721:0.096721) (0.042256:0.051204:0.051204))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.052817:0.063299:0.063299) (0.039695:0.045925:0.045925))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst2)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.139428:0.169440:0.169440) (0.062640:0.072540:0.072540))
    (IOPATH A2 Y (0.131734:0.160032:0.160032) (0.054962:0.066199:0.066199))
    (IOPATH B1 Y (0.115178:0.145281:0.145281) (0.046662:0.056951:0.056951))
    (IOPATH B2 Y (0.121710:0.149562:0.149562) (0.047805:0.057524:0.057524))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.139428:0.169440:0.169440) (0.056704:0.066910:0.066910))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.124508:0.154932:0.154932) (0.056121:0.066336:0.066336))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.109121:0.133068:0.133068) (0.062640:0.072540:0.072540))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.131734:0.160032:0.160032) (0.049364:0.060754:0.060754))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.123733:0.153789:0.153789) (0.048744:0.060120:0.060120))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.101399:0.124340:0.124340) (0.054962:0.066199:0.066199))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.115178:0.145281:0.145281) (0.046662:0.056951:0.056951))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.100182:0.130840:0.130840) (0.046242:0.056516:0.056516))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.084053:0.107761:0.107761) (0.045976:0.056275:0.056275))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.121710:0.149562:0.149562) (0.047805:0.057524:0.057524))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.113492:0.143375:0.143375) (0.047535:0.057226:0.057226))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.090935:0.112927:0.112927) (0.047218:0.056923:0.056923))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.053183:0.063412:0.063412) (0.039747:0.045995:0.045995))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst4)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.138074:0.165345:0.165345) (0.062166:0.072142:0.072142))
    (IOPATH A2 Y (0.145416:0.170665:0.170665) (0.062096:0.071856:0.071856))
    (IOPATH B1 Y (0.113819:0.141186:0.141186) (0.046159:0.056539:0.056539))
    (IOPATH B2 Y (0.105450:0.131245:0.131245) (0.040802:0.051657:0.051657))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.138074:0.165345:0.165345) (0.056215:0.066499:0.066499))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.123134:0.150796:0.150796) (0.055631:0.065925:0.065925))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.108036:0.129833:0.129833) (0.062166:0.072142:0.072142))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.145416:0.170665:0.170665) (0.056297:0.066279:0.066279))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.136610:0.163532:0.163532) (0.055654:0.065630:0.065630))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.116518:0.137123:0.137123) (0.062096:0.071856:0.071856))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.113819:0.141186:0.141186) (0.046159:0.056539:0.056539))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.098794:0.126693:0.126693) (0.045739:0.056104:0.056104))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.082977:0.104584:0.104584) (0.045472:0.055863:0.055863))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.105450:0.131245:0.131245) (0.040802:0.051657:0.051657))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.097376:0.124868:0.124868) (0.040543:0.051364:0.051364))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.074122:0.094199:0.094199) (0.040342:0.051140:0.051140))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.051853:0.063275:0.063275) (0.039555:0.045636:0.045636))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst6)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.061527:0.073927:0.073927) (0.070520:0.083447:0.083447))
    (IOPATH B Y (0.070966:0.082978:0.082978) (0.074759:0.088171:0.088171))
    (IOPATH C Y (0.076080:0.089191:0.089191) (0.072447:0.082885:0.082885))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_8")
  (INSTANCE u_en)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.032665:0.038263:0.038263) (0.019222:0.021018:0.021018))
   )
  )
 )
)

// chargesheet inputs sha256 f4f070b238895eb473e94a9c33a1b473e85bd084edf67a89d278aecc14fa1723
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "shift")
 (VENDOR "chargesheet")
 (PROGRAM "chargesheet write/sdf.tcl, delays by OpenSTA")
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
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.089955:0.106894:0.106894) (0.106179:0.115784:0.115784))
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
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.088398:0.107074:0.107074) (0.106038:0.115618:0.115618))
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
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.087877:0.106641:0.106641) (0.105158:0.114364:0.114364))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst6)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.100898:0.120495:0.120495) (0.177029:0.188962:0.188962))
    (IOPATH B Y (0.111912:0.131828:0.131828) (0.193202:0.204006:0.204006))
    (IOPATH C Y (0.119665:0.138059:0.138059) (0.195621:0.204814:0.204814))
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

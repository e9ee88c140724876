// chargesheet inputs sha256 428ec49b867b73eb9674d16c863cb227482efb2b3ee61ff1296c676d713bac61
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "shift")
 (VENDOR "chargesheet")
 (PROGRAM "chargesheet write/sdf.tcl, delays by OpenSTA")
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
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.049536:0.057014:0.057014) (0.042688:0.045473:0.045473))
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
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.049388:0.057127:0.057127) (0.042691:0.045515:0.045515))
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
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.048677:0.056985:0.056985) (0.042479:0.045177:0.045177))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst6)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.057688:0.065748:0.065748) (0.074293:0.081142:0.081142))
    (IOPATH B Y (0.065976:0.073463:0.073463) (0.078908:0.086068:0.086068))
    (IOPATH C Y (0.071523:0.078821:0.078821) (0.076203:0.081659:0.081659))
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

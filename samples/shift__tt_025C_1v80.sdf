// chargesheet inputs sha256 108f41a77bdc1aed5f79b614280ac55653e36b5a02b56fb5f24fb88acfc3c6ea
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "shift")
 (VENDOR "chargesheet")
 (PROGRAM "chargesheet write/sdf.tcl, delays by OpenSTA")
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
    (IOPATH A1 Y (0.159631:0.179281:0.179281) (0.083169:0.091924:0.091924))
    (IOPATH A2 Y (0.167562:0.185902:0.185902) (0.087370:0.096121:0.096121))
    (IOPATH B1 Y (0.127469:0.147183:0.147183) (0.061241:0.069620:0.069620))
    (IOPATH B2 Y (0.125525:0.144128:0.144128) (0.057710:0.067033:0.067033))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.062363:0.072230:0.072230) (0.065237:0.069564:0.069564))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst2)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.159573:0.178462:0.178462) (0.081148:0.092123:0.092123))
    (IOPATH A2 Y (0.155276:0.173187:0.173187) (0.077520:0.089425:0.089425))
    (IOPATH B1 Y (0.127410:0.146362:0.146362) (0.059306:0.069811:0.069811))
    (IOPATH B2 Y (0.135359:0.153067:0.153067) (0.063602:0.074167:0.074167))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.061475:0.072404:0.072404) (0.065226:0.069415:0.069415))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst4)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.157895:0.174999:0.174999) (0.080553:0.091372:0.091372))
    (IOPATH A2 Y (0.165941:0.181906:0.181906) (0.084755:0.095570:0.095570))
    (IOPATH B1 Y (0.125726:0.142888:0.142888) (0.058737:0.069093:0.069093))
    (IOPATH B2 Y (0.123904:0.140132:0.140132) (0.055216:0.066506:0.066506))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE inst5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.061214:0.071985:0.071985) (0.064898:0.068785:0.068785))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst6)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.071311:0.082728:0.082728) (0.109507:0.116429:0.116429))
    (IOPATH B Y (0.080044:0.091927:0.091927) (0.117419:0.124188:0.124188))
    (IOPATH C Y (0.086473:0.097385:0.097385) (0.116291:0.121788:0.121788))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_8")
  (INSTANCE u_en)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.037264:0.040048:0.040048) (0.027698:0.029077:0.029077))
   )
  )
 )
)

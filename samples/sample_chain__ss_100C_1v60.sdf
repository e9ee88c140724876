// chargesheet inputs sha256 79f6cb7888469f00770b16207c9e629c70156c53ac6d15e9d37efc4d4095dcc6
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "sample_chain")
 (VENDOR "chargesheet")
 (PROGRAM "chargesheet consume/sdf.tcl, delays by OpenSTA")
 (VERSION "0.1")
 (DIVIDER /)
 (VOLTAGE 1.6:1.6:1.6)
 (PROCESS "ss")
 (TEMPERATURE 100.0:100.0:100.0)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sample_chain")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a u1/A (0.000000:0.000000:0.000000))
    (INTERCONNECT s2_b inst1/A (0.000000:0.000000:0.000000))
    (INTERCONNECT s2_c inst1/C (0.000000:0.000000:0.000000))
    (INTERCONNECT s3_a2 inst0/B1 (0.000000:0.000000:0.000000))
    (INTERCONNECT s3_b1 inst0/A2 (0.000000:0.000000:0.000000))
    (INTERCONNECT s3_b2 inst0/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT inst0/Y y (0.000000:0.000000:0.000000))
    (INTERCONNECT inst1/Y inst0/B2 (0.000000:0.000000:0.000000))
    (INTERCONNECT u1/Y inst1/B (0.000000:0.000000:0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst0)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.213114:0.213114:0.213114) (0.144078:0.144078:0.144078))
    (IOPATH A2 Y (0.224418:0.224418:0.224418) (0.148601:0.148601:0.148601))
    (IOPATH B1 Y (0.172412:0.172412:0.172412) (0.104953:0.104953:0.104953))
    (IOPATH B2 Y (0.209186:0.209569:0.209569) (0.117369:0.123298:0.123298))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.213114:0.213114:0.213114) (0.130118:0.130118:0.130118))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.191132:0.191132:0.191132) (0.129455:0.129455:0.129455))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.163961:0.163961:0.163961) (0.144078:0.144078:0.144078))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.224418:0.224418:0.224418) (0.134517:0.134517:0.134517))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.210146:0.210146:0.210146) (0.133705:0.133705:0.133705))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.175523:0.175523:0.175523) (0.148601:0.148601:0.148601))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.172412:0.172412:0.172412) (0.104953:0.104953:0.104953))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.150191:0.150191:0.150191) (0.104445:0.104445:0.104445))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.122686:0.122686:0.122686) (0.104018:0.104018:0.104018))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.209186:0.209569:0.209569) (0.117369:0.123298:0.123298))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.194204:0.194574:0.194574) (0.117003:0.122936:0.122936))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.158205:0.158570:0.158570) (0.116390:0.122247:0.122247))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.078381:0.078381:0.078381) (0.112947:0.112947:0.112947))
    (IOPATH B Y (0.081903:0.081903:0.081903) (0.131701:0.131701:0.131701))
    (IOPATH C Y (0.095484:0.095484:0.095484) (0.136245:0.136245:0.136245))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.064667:0.064667:0.064667) (0.054305:0.054305:0.054305))
   )
  )
 )
)

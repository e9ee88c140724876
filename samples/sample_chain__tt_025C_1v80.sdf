// chargesheet inputs sha256 76bb76be26915c946e2251f09c06271c4dc63e96006e085f291c8593eb8fd211
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "sample_chain")
 (VENDOR "chargesheet")
 (PROGRAM "chargesheet consume/sdf.tcl, delays by OpenSTA")
 (VERSION "0.1")
 (DIVIDER /)
 (VOLTAGE 1.8:1.8:1.8)
 (PROCESS "tt")
 (TEMPERATURE 25.0:25.0:25.0)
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
    (IOPATH A1 Y (0.166730:0.166730:0.166730) (0.094255:0.094255:0.094255))
    (IOPATH A2 Y (0.174778:0.174778:0.174778) (0.094599:0.094599:0.094599))
    (IOPATH B1 Y (0.136950:0.136950:0.136950) (0.070611:0.070611:0.070611))
    (IOPATH B2 Y (0.151079:0.151972:0.151972) (0.073924:0.077736:0.077736))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.166730:0.166730:0.166730) (0.085590:0.085590:0.085590))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.149431:0.149431:0.149431) (0.085031:0.085031:0.085031))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.129513:0.129513:0.129513) (0.094255:0.094255:0.094255))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.174778:0.174778:0.174778) (0.085984:0.085984:0.085984))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.164643:0.164643:0.164643) (0.085311:0.085311:0.085311))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.138668:0.138668:0.138668) (0.094599:0.094599:0.094599))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.136950:0.136950:0.136950) (0.070611:0.070611:0.070611))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.119454:0.119454:0.119454) (0.070197:0.070197:0.070197))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.099011:0.099011:0.099011) (0.069872:0.069872:0.069872))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.151079:0.151972:0.151972) (0.073924:0.077736:0.077736))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.140988:0.141854:0.141854) (0.073638:0.077449:0.077449))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.112969:0.113825:0.113825) (0.073224:0.076987:0.076987))
    )
   )
  )
 )
 (CELL
  (CELLTYPE "cs_nand3_1")
  (INSTANCE inst1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.064642:0.064642:0.064642) (0.073485:0.073485:0.073485))
    (IOPATH B Y (0.063187:0.063187:0.063187) (0.080022:0.080022:0.080022))
    (IOPATH C Y (0.079953:0.079953:0.079953) (0.083995:0.083995:0.083995))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_inv_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.053285:0.053285:0.053285) (0.038711:0.038711:0.038711))
   )
  )
 )
)

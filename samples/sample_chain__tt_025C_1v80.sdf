// chargesheet inputs sha256 baf909e8ec79e193d27e28aae519b54f122228be8959d3246328a92b54d90cc8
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
    (INTERCONNECT s4_te u4/TE (0.000000:0.000000:0.000000))
    (INTERCONNECT inst0/Y u4/A (0.000000:0.000000:0.000000))
    (INTERCONNECT inst1/Y inst0/B2 (0.000000:0.000000:0.000000))
    (INTERCONNECT u1/Y inst1/B (0.000000:0.000000:0.000000))
    (INTERCONNECT u4/Z y (0.000000:0.000000:0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "cs_aoi22_1")
  (INSTANCE inst0)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.143042:0.143042:0.143042) (0.082743:0.082743:0.082743))
    (IOPATH A2 Y (0.152738:0.152738:0.152738) (0.083243:0.083243:0.083243))
    (IOPATH B1 Y (0.113154:0.113154:0.113154) (0.058738:0.058738:0.058738))
    (IOPATH B2 Y (0.128781:0.129633:0.129633) (0.062429:0.065895:0.065895))
    (COND A2 & B1 & !B2
     (IOPATH A1 Y (0.143042:0.143042:0.143042) (0.073798:0.073798:0.073798))
    )
    (COND A2 & !B1 & B2
     (IOPATH A1 Y (0.125470:0.125470:0.125470) (0.073225:0.073225:0.073225))
    )
    (COND A2 & !B1 & !B2
     (IOPATH A1 Y (0.110686:0.110686:0.110686) (0.082743:0.082743:0.082743))
    )
    (COND A1 & B1 & !B2
     (IOPATH A2 Y (0.152738:0.152738:0.152738) (0.074379:0.074379:0.074379))
    )
    (COND A1 & !B1 & B2
     (IOPATH A2 Y (0.141320:0.141320:0.141320) (0.073693:0.073693:0.073693))
    )
    (COND A1 & !B1 & !B2
     (IOPATH A2 Y (0.120878:0.120878:0.120878) (0.083243:0.083243:0.083243))
    )
    (COND A1 & !A2 & B2
     (IOPATH B1 Y (0.113154:0.113154:0.113154) (0.058738:0.058738:0.058738))
    )
    (COND !A1 & A2 & B2
     (IOPATH B1 Y (0.095256:0.095256:0.095256) (0.058328:0.058328:0.058328))
    )
    (COND !A1 & !A2 & B2
     (IOPATH B1 Y (0.080357:0.080357:0.080357) (0.057978:0.057978:0.057978))
    )
    (COND A1 & !A2 & B1
     (IOPATH B2 Y (0.128781:0.129633:0.129633) (0.062429:0.065895:0.065895))
    )
    (COND !A1 & A2 & B1
     (IOPATH B2 Y (0.117079:0.117892:0.117892) (0.062150:0.065612:0.065612))
    )
    (COND !A1 & !A2 & B1
     (IOPATH B2 Y (0.095251:0.096045:0.096045) (0.061730:0.065145:0.065145))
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
 (CELL
  (CELLTYPE "cs_einvp_1")
  (INSTANCE u4)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.133382:0.143236:0.143236) (0.084420:0.096796:0.096796))
    (IOPATH TE Z (0.115514:0.115514:0.115514) (0.060970:0.060970:0.060970) (0.003744:0.003744:0.003744) (0.115514:0.115514:0.115514) (0.057616:0.057616:0.057616) (0.060970:0.060970:0.060970))
   )
  )
 )
)

* floating: the second macro on its own supply, as in the bench
vddf vddf 0 pwl(0 0 10u {vdd})
xflt vddf 0 vreff f0 f1 f2 f3 f4 f5 f6 f7 idd_bgr ilow={flow} ihigh={fhigh} width={fwidth} burst={fburst}

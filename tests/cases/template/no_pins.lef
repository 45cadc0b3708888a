# Template check case: a well-formed macro without a single PIN.
VERSION 5.7 ;
MACRO mcml_buf
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  OBS
      LAYER Metal1 ;
        RECT 0.000 -0.220 13.440 0.220 ;
  END
END mcml_buf
END LIBRARY

# test input: two made-up macros in the layout of the kit's LEF, one name the start of the other
VERSION 5.7 ;
MACRO testkit__inv_20
  CLASS CORE ;
  FOREIGN testkit__inv_20 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 2.720 ;
  SITE unithd ;
END testkit__inv_20
MACRO testkit__inv_2
  CLASS CORE ;
  FOREIGN testkit__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
END testkit__inv_2
MACRO testkit__nosize_1
  CLASS CORE ;
  FOREIGN testkit__nosize_1 ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END testkit__nosize_1
MACRO testkit__garbled_1
  CLASS CORE ;
  SIZE 1.380 BY ;
END testkit__garbled_1
MACRO testkit__twice_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SIZE 1.840 BY 2.720 ;
END testkit__twice_1
END LIBRARY

VERSION 5.8 ;

MACRO tiny_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END tiny_inv

MACRO tiny_inv_2
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END tiny_inv_2

END LIBRARY

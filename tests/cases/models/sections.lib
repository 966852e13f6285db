* Model library of the section expander's refusal cases

* A section that loads
.lib good
.param good_factor=1

.include "good.inc"
.endl good

* A card that is neither .param nor .include
.lib other_card
.param factor=1
.option scale=1
.endl other_card

* A nested library call
.lib nested
.param factor=1
.lib "sections.lib" good
.endl nested

* A continued card
.lib continued
.param
+ factor=1
.endl continued

* An include of a file that does not exist
.lib missing_include
.include "absent.inc"
.endl missing_include

* A section that ends under another name
.lib wrong_end
.param factor=1
.endl good

* A section that never ends
.lib unclosed
.param factor=1

* The cells of bench cmrr
* gm_core, extracted by the project
* gm_core
* summer, extracted by Magic
* bias, extracted by Magic

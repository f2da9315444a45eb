* Converged node voltages of the extracted pump, from which every steady-state run starts.
* Written by make start-table from the sign-off runs of the layout of commit 050d32a,
* whose sources have the digest e35c228912c1de60; rewrite it with the command, not by hand.
* A row gives the process (1 ss, 0 tt, -1 ff), the temperature, the TEG voltage, the tap
* and the load, then v1 to v5, vout, a1, b1 to a5, b5 and ga1, gb1 to ga5, gb5 in volts,
* at the clocks' starting phase.
if process = -1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.444024 0.737616 1.03874 1.30358 1.59248 1.04553 0.365478 0.344432 0.646621 0.630329 0.932121 0.916705 1.22498 1.2198 1.54451 1.53905 0.045052 0.0447264 0.358879 0.363527 0.640253 0.643342 0.924656 0.928078 1.23115 1.23476
  let found = 1
end
if process = -1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.443989 0.737313 1.01329 1.32082 1.56651 1.33116 0.36542 0.344402 0.646496 0.630177 0.931367 0.916684 1.21883 1.20377 1.51595 1.51153 0.0450577 0.0447312 0.358818 0.36345 0.638583 0.641678 0.925277 0.928269 1.20642 1.20982
  let found = 1
end
if process = -1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.451093 0.760064 1.05998 1.36509 1.69939 1.7319 0.370586 0.356133 0.666792 0.657895 0.97654 0.969146 1.28905 1.28212 1.6057 1.59806 0.0454804 0.0452408 0.374646 0.379929 0.676056 0.679684 0.98556 0.989243 1.29537 1.29898
  let found = 1
end
if process = -1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.443935 0.737147 1.01326 1.29311 1.58577 1.60961 0.365317 0.344338 0.646295 0.629992 0.931047 0.916348 1.21778 1.2036 1.50676 1.49266 0.0450665 0.044738 0.358725 0.363315 0.638395 0.641456 0.923344 0.926323 1.20649 1.20927
  let found = 1
end
if process = -1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.438066 0.705557 0.95991 1.21793 1.44283 0.962101 0.3588 0.320485 0.605393 0.577581 0.863715 0.840015 1.12964 1.11377 1.41576 1.40278 0.0566249 0.0562967 0.343429 0.351297 0.596032 0.601745 0.854958 0.860806 1.13036 1.13717
  let found = 1
end
if process = -1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.438047 0.705462 0.955892 1.21694 1.4214 1.22217 0.358771 0.320472 0.605315 0.577506 0.8636 0.839799 1.12482 1.10171 1.3937 1.38095 0.0566303 0.0563011 0.343395 0.351244 0.595675 0.601396 0.855437 0.861235 1.10909 1.11503
  let found = 1
end
if process = -1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.443839 0.724019 0.993504 1.26718 1.54101 1.57718 0.362273 0.329476 0.620815 0.599928 0.898999 0.881872 1.18006 1.1636 1.46538 1.44972 0.0569991 0.0567607 0.356212 0.36474 0.626511 0.632901 0.905078 0.911673 1.1821 1.1887
  let found = 1
end
if process = -1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.438022 0.705352 0.955923 1.21018 1.45181 1.48032 0.358743 0.320465 0.605202 0.577394 0.863392 0.839572 1.12441 1.10141 1.38857 1.367 0.0566429 0.0563091 0.343344 0.351175 0.595551 0.601238 0.854734 0.860547 1.11102 1.11671
  let found = 1
end
if process = -1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.420464 0.648915 0.853902 1.09305 1.2375 0.838537 0.346226 0.274721 0.547962 0.489041 0.76557 0.718495 0.992347 0.952125 1.23266 1.20226 0.0743257 0.0743314 0.311587 0.321904 0.524532 0.533106 0.747944 0.75665 0.979904 0.989523
  let found = 1
end
if process = -1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.420444 0.64888 0.865507 1.07569 1.21907 1.06063 0.346203 0.274725 0.547899 0.488975 0.766115 0.718214 0.987763 0.943741 1.21543 1.18229 0.0743315 0.0743347 0.311567 0.32187 0.525446 0.534046 0.747083 0.755974 0.961737 0.970044
  let found = 1
end
if process = -1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.427333 0.667835 0.900555 1.136 1.33159 1.36626 0.348901 0.281808 0.560799 0.509162 0.795786 0.755718 1.03484 0.997666 1.27616 1.24304 0.0747494 0.0748651 0.322767 0.333778 0.552822 0.562281 0.791675 0.801485 1.02513 1.03496
  let found = 1
end
if process = -1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.420483 0.648849 0.865578 1.08499 1.2551 1.28351 0.346289 0.274798 0.54792 0.488947 0.766057 0.718086 0.988154 0.94343 1.21194 1.17184 0.0743539 0.0743454 0.311561 0.321844 0.52538 0.533957 0.747712 0.756629 0.963878 0.972654
  let found = 1
end
if process = 1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.478404 0.75835 1.01003 1.32541 1.6692 1.01046 0.354101 0.345031 0.642418 0.633429 0.906913 0.898652 1.19406 1.19441 1.53913 1.54001 0.0365497 0.035822 0.333637 0.333826 0.596952 0.597806 0.859352 0.859516 1.20288 1.20303
  let found = 1
end
if process = 1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.478286 0.758171 1.01779 1.26435 1.58279 1.26509 0.354032 0.344955 0.642128 0.633239 0.906664 0.898057 1.16713 1.15872 1.454 1.45464 0.0365941 0.0358603 0.333464 0.333688 0.597127 0.597707 0.860677 0.861332 1.1118 1.11168
  let found = 1
end
if process = 1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.501835 0.842825 1.17735 1.50805 1.84472 1.85064 0.373347 0.37263 0.708524 0.707621 1.0425 1.04199 1.37199 1.37138 1.69521 1.69475 0.0370834 0.0354102 0.383287 0.383435 0.717636 0.718259 1.05188 1.05224 1.37728 1.37738
  let found = 1
end
if process = 1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.478178 0.757809 1.01785 1.27376 1.49614 1.49587 0.35392 0.344888 0.64191 0.632968 0.906182 0.897662 1.16663 1.15798 1.42037 1.41177 0.0365473 0.0358485 0.333334 0.333491 0.596766 0.597377 0.860771 0.861243 1.11194 1.1121
  let found = 1
end
if process = 1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.466977 0.761441 1.036 1.32585 1.64307 1.03794 0.357731 0.345995 0.646077 0.635352 0.92301 0.913071 1.21641 1.21551 1.54763 1.54706 0.0408525 0.040605 0.348468 0.349441 0.624796 0.625673 0.900461 0.901024 1.22409 1.22474
  let found = 1
end
if process = 1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.466927 0.761114 1.03247 1.30822 1.59192 1.31156 0.357662 0.345942 0.645892 0.635179 0.922706 0.912711 1.19911 1.18931 1.49564 1.49512 0.0408551 0.0406059 0.348369 0.349321 0.624452 0.625256 0.901237 0.901888 1.17154 1.17185
  let found = 1
end
if process = 1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.47877 0.804635 1.12083 1.43975 1.77973 1.79727 0.367813 0.36381 0.684841 0.682141 1.00714 1.00517 1.33087 1.32905 1.65579 1.65384 0.0409781 0.040824 0.376703 0.377943 0.69459 0.695585 1.01669 1.01754 1.33685 1.33745
  let found = 1
end
if process = 1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.46688 0.760929 1.03272 1.3048 1.56269 1.57015 0.357584 0.345888 0.645711 0.634984 0.922374 0.912393 1.19858 1.18877 1.47351 1.46397 0.04086 0.0406135 0.348279 0.349197 0.624246 0.625034 0.900797 0.901399 1.17141 1.17168
  let found = 1
end
if process = 1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.454701 0.733353 0.98548 1.25772 1.51742 0.985498 0.352763 0.330829 0.616073 0.599126 0.878324 0.863662 1.15252 1.14597 1.45538 1.45046 0.0495834 0.049246 0.343441 0.346318 0.601935 0.603986 0.864261 0.866111 1.1578 1.16013
  let found = 1
end
if process = 1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.454673 0.733214 0.987455 1.24615 1.48314 1.24835 0.35272 0.330806 0.615966 0.599013 0.878243 0.863392 1.14298 1.12872 1.42042 1.41542 0.049589 0.0492499 0.343388 0.346242 0.601966 0.604019 0.864949 0.866834 1.12289 1.1246
  let found = 1
end
if process = 1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.462664 0.761572 1.04612 1.33524 1.62983 1.65825 0.358516 0.343198 0.641004 0.631528 0.934567 0.927106 1.2313 1.22432 1.53187 1.52523 0.0498575 0.0496131 0.36279 0.366097 0.649976 0.652437 0.943715 0.946104 1.23636 1.23852
  let found = 1
end
if process = 1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.454641 0.733086 0.987638 1.24547 1.48647 1.50436 0.352679 0.330777 0.615835 0.598877 0.878015 0.863126 1.14262 1.12832 1.40947 1.39604 0.0495969 0.0492571 0.343318 0.346153 0.601824 0.603846 0.864663 0.86657 1.12401 1.12556
  let found = 1
end
if process = 0 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.45972 0.764737 1.06735 1.35139 1.67505 1.07031 0.362297 0.350847 0.659605 0.648929 0.948749 0.93866 1.25335 1.25259 1.58814 1.58755 0.039241 0.0390012 0.356065 0.357339 0.645564 0.646675 0.934035 0.93493 1.26086 1.26178
  let found = 1
end
if process = 0 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.459901 0.764268 1.04929 1.35078 1.63139 1.35533 0.362254 0.350814 0.659434 0.648803 0.9483 0.938367 1.23564 1.22575 1.54362 1.54307 0.0397662 0.0396212 0.355949 0.357219 0.644516 0.645533 0.933981 0.934886 1.21603 1.21668
  let found = 1
end
if process = 0 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.470582 0.801151 1.12342 1.44769 1.80086 1.8193 0.372003 0.368357 0.694139 0.691547 1.02189 1.01996 1.34987 1.34806 1.67776 1.67557 0.0395462 0.0393958 0.380916 0.38251 0.704115 0.705358 1.03157 1.03268 1.35643 1.35728
  let found = 1
end
if process = 0 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.459622 0.764036 1.04943 1.33374 1.61405 1.62378 0.362129 0.350713 0.659192 0.648526 0.94787 0.937989 1.23489 1.22516 1.51884 1.50929 0.039265 0.0390227 0.355857 0.35707 0.644245 0.645248 0.932807 0.933624 1.21482 1.21537
  let found = 1
end
if process = 0 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.450685 0.739264 1.01794 1.28855 1.56775 1.02232 0.359762 0.33966 0.634764 0.61899 0.910503 0.896253 1.19658 1.19134 1.51031 1.50571 0.046341 0.0460244 0.352412 0.355774 0.624572 0.626897 0.899778 0.902115 1.20254 1.2052
  let found = 1
end
if process = 0 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.45065 0.739023 1.00612 1.29093 1.53688 1.29833 0.35971 0.339635 0.634648 0.618857 0.910135 0.896054 1.18804 1.17406 1.4778 1.4737 0.0463427 0.0460244 0.352351 0.355681 0.623739 0.626065 0.900425 0.902588 1.1719 1.17411
  let found = 1
end
if process = 0 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.458278 0.764822 1.05965 1.35929 1.67819 1.70793 0.365434 0.352018 0.657919 0.649559 0.962061 0.955272 1.26915 1.2628 1.58021 1.5737 0.0466909 0.0464618 0.370293 0.374161 0.667218 0.669994 0.971253 0.973979 1.27502 1.27757
  let found = 1
end
if process = 0 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.450608 0.738878 1.00621 1.2769 1.5469 1.56696 0.359635 0.339587 0.634475 0.618697 0.909862 0.895746 1.18738 1.17371 1.46705 1.45383 0.0463573 0.0460377 0.352272 0.355581 0.623573 0.625865 0.899315 0.901492 1.17244 1.1743
  let found = 1
end
if process = 0 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.440041 0.698701 0.93216 1.18972 1.39413 0.927661 0.351149 0.310288 0.587392 0.557096 0.832941 0.807916 1.08778 1.07005 1.36269 1.34947 0.0596318 0.0592685 0.334107 0.340553 0.574364 0.579175 0.821817 0.826541 1.0874 1.09306
  let found = 1
end
if process = 0 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.440018 0.698634 0.937867 1.17792 1.37023 1.17529 0.351123 0.310278 0.58732 0.557014 0.83309 0.807613 1.08162 1.05774 1.33892 1.32497 0.0596372 0.0592728 0.334074 0.340504 0.574725 0.579546 0.821878 0.826712 1.06299 1.06767
  let found = 1
end
if process = 0 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.44643 0.719763 0.980118 1.24434 1.49393 1.52817 0.354863 0.319526 0.60445 0.581328 0.872118 0.853874 1.1429 1.12575 1.41725 1.40176 0.0599648 0.0597011 0.348177 0.355207 0.609176 0.614616 0.877954 0.883512 1.14392 1.14941
  let found = 1
end
if process = 0 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.440015 0.69855 0.93798 1.18086 1.39472 1.4207 0.35113 0.310293 0.587249 0.556928 0.832936 0.807417 1.08153 1.05737 1.33272 1.31084 0.0596513 0.0592806 0.334036 0.340447 0.574624 0.579415 0.821908 0.826756 1.06496 1.06961
  let found = 1
end

* Converged node voltages of the extracted pump, from which every steady-state run starts.
* Written by make start-table from the sign-off runs of the layout of commit 45ee865;
* rewrite it with the command, not by hand. A row gives the process (1 ss, 0 tt, -1 ff),
* the temperature, the TEG voltage, the tap and the load, then v1 to v5, vout, a1, b1 to
* a5, b5 and ga1, gb1 to ga5, gb5 in volts, at the clocks' starting phase.
if process = -1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-06) < 1e-12
  compose start values 0.450204 0.760224 1.09712 1.36422 1.6538 1.10654 0.370257 0.356287 0.666545 0.658114 0.977208 0.968706 1.28618 1.28126 1.60668 1.60147 0.0454452 0.0452011 0.374628 0.379944 0.678299 0.681964 0.986661 0.991078 1.29239 1.29598
  let found = 1
end
if process = -1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.442549 0.73659 1.03911 1.30355 1.5917 1.04537 0.365107 0.344514 0.646366 0.630425 0.93178 0.916703 1.22473 1.21955 1.54412 1.53893 0.0449936 0.0446678 0.358719 0.363381 0.640097 0.64321 0.924471 0.927881 1.23086 1.23449
  let found = 1
end
if process = -1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-06) < 1e-12
  compose start values 0.450198 0.759992 1.05989 1.40494 1.65348 1.41864 0.370249 0.356283 0.666521 0.658082 0.97627 0.969232 1.28974 1.28145 1.60305 1.59879 0.0454461 0.0452022 0.374609 0.379914 0.675961 0.679613 0.987865 0.991594 1.29425 1.29875
  let found = 1
end
if process = -1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.442511 0.736279 1.01289 1.32145 1.56574 1.33094 0.365052 0.34448 0.646235 0.630276 0.931046 0.916754 1.21846 1.20371 1.51573 1.51133 0.0450003 0.0446738 0.358651 0.363283 0.638395 0.641493 0.925136 0.928124 1.20615 1.20952
  let found = 1
end
if process = -1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.450164 0.759921 1.05998 1.36495 1.69924 1.73144 0.37019 0.356245 0.666423 0.658004 0.976138 0.969096 1.2886 1.28189 1.60515 1.5977 0.0454473 0.0452074 0.374569 0.379871 0.675894 0.679532 0.985308 0.989022 1.295 1.2986
  let found = 1
end
if process = -1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.442449 0.736112 1.01286 1.29294 1.58593 1.60928 0.364956 0.344417 0.646037 0.630096 0.930732 0.916419 1.21744 1.20358 1.50636 1.49247 0.0450055 0.0446821 0.358562 0.363173 0.638209 0.641269 0.923158 0.926137 1.20627 1.20899
  let found = 1
end
if process = -1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-06) < 1e-12
  compose start values 0.441172 0.72066 1.0045 1.26538 1.4923 1.01241 0.362136 0.329361 0.620679 0.599865 0.899165 0.881696 1.1796 1.1647 1.46685 1.45405 0.0568624 0.0566057 0.355811 0.364381 0.627177 0.633589 0.90491 0.911733 1.18063 1.18739
  let found = 1
end
if process = -1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.435184 0.701356 0.958556 1.2157 1.44106 0.961799 0.358721 0.320337 0.605242 0.577384 0.863549 0.839725 1.12924 1.11349 1.41532 1.4025 0.0564871 0.056137 0.342932 0.350805 0.595674 0.601398 0.854496 0.860355 1.12993 1.13672
  let found = 1
end
if process = -1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-06) < 1e-12
  compose start values 0.441176 0.720588 0.990695 1.28118 1.49049 1.2933 0.362143 0.329367 0.620685 0.599858 0.898883 0.881833 1.18028 1.16337 1.46392 1.45195 0.0568634 0.0566068 0.355807 0.364371 0.626165 0.632596 0.905989 0.912595 1.17923 1.18622
  let found = 1
end
if process = -1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.435166 0.701229 0.952316 1.21559 1.41963 1.22185 0.358694 0.320324 0.605171 0.577302 0.863438 0.839541 1.12456 1.10142 1.39324 1.38062 0.0564926 0.0561411 0.342895 0.35075 0.595165 0.600897 0.855046 0.86086 1.10867 1.11461
  let found = 1
end
if process = -1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.441169 0.720537 0.99078 1.26505 1.54065 1.5769 0.362134 0.329362 0.620631 0.599799 0.898793 0.881713 1.17976 1.16347 1.46499 1.44948 0.05687 0.0566094 0.355784 0.364339 0.626109 0.632523 0.904709 0.911331 1.18184 1.18846
  let found = 1
end
if process = -1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.435145 0.70112 0.952321 1.20708 1.45141 1.47997 0.358667 0.32031 0.605062 0.577184 0.863237 0.839304 1.12417 1.10115 1.38826 1.36667 0.0565078 0.0561512 0.342841 0.350679 0.59503 0.600735 0.854218 0.860046 1.11066 1.11638
  let found = 1
end
if process = -1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-06) < 1e-12
  compose start values 0.426668 0.665541 0.891596 1.13407 1.28093 0.883358 0.348778 0.281474 0.560621 0.50848 0.795135 0.755276 1.0357 0.997787 1.27746 1.24707 0.0746978 0.0747892 0.322323 0.333343 0.551732 0.561132 0.791121 0.800782 1.02398 1.03363
  let found = 1
end
if process = -1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.420176 0.647375 0.852696 1.09015 1.23571 0.838019 0.346269 0.274452 0.54792 0.488267 0.76546 0.717712 0.992011 0.951355 1.23229 1.20155 0.0743157 0.0742915 0.311202 0.321522 0.524059 0.532564 0.747231 0.755934 0.979229 0.988828
  let found = 1
end
if process = -1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-06) < 1e-12
  compose start values 0.426675 0.665546 0.89793 1.12915 1.27916 1.12302 0.348792 0.281487 0.56063 0.508473 0.795561 0.755104 1.03422 0.997185 1.27588 1.24477 0.0747004 0.0747909 0.32233 0.333345 0.552271 0.561705 0.790735 0.800503 1.0219 1.03128
  let found = 1
end
if process = -1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.420155 0.647323 0.863542 1.07404 1.21728 1.06002 0.346249 0.274455 0.547857 0.488194 0.765981 0.717429 0.987496 0.942929 1.21505 1.18152 0.0743143 0.0742973 0.311178 0.321487 0.524896 0.533446 0.746488 0.755313 0.961079 0.969368
  let found = 1
end
if process = -1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.426735 0.66557 0.898075 1.13321 1.3311 1.36568 0.348896 0.281549 0.560699 0.508476 0.795594 0.755054 1.03451 0.996994 1.27578 1.24237 0.0747195 0.0748019 0.32234 0.333349 0.552258 0.561685 0.791014 0.800816 1.02457 1.03442
  let found = 1
end
if process = -1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.420199 0.647295 0.863617 1.08258 1.25459 1.28285 0.346334 0.274524 0.547878 0.488163 0.765924 0.717295 0.98787 0.942616 1.21159 1.171 0.0743379 0.0743102 0.311171 0.321462 0.524831 0.533357 0.747047 0.755912 0.963282 0.97201
  let found = 1
end
if process = 1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-06) < 1e-12
  compose start values 0.502094 0.842666 1.19922 1.51717 1.86057 1.20066 0.373261 0.372697 0.708637 0.707863 1.04284 1.04232 1.38522 1.38551 1.73101 1.73195 0.0389495 0.0374022 0.383242 0.383347 0.71886 0.719466 1.05371 1.05409 1.39394 1.39419
  let found = 1
end
if process = 1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.478411 0.757894 1.01033 1.32498 1.66882 1.01043 0.354374 0.345204 0.642498 0.63341 0.906916 0.898633 1.19402 1.19448 1.53906 1.54 0.0373347 0.0367795 0.333615 0.333787 0.59698 0.597765 0.859316 0.859466 1.20284 1.20292
  let found = 1
end
if process = 1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-06) < 1e-12
  compose start values 0.502097 0.842154 1.17615 1.52763 1.84677 1.52979 0.373254 0.372684 0.708598 0.707818 1.04259 1.04219 1.37222 1.37172 1.71691 1.71786 0.0390185 0.0374389 0.383213 0.383316 0.717726 0.718276 1.05282 1.05323 1.37842 1.37848
  let found = 1
end
if process = 1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.478298 0.75767 1.01675 1.26456 1.58232 1.26489 0.354297 0.345124 0.642214 0.633207 0.906635 0.898047 1.16707 1.1586 1.45377 1.45451 0.0373655 0.0367823 0.333443 0.333642 0.597092 0.597616 0.860733 0.861306 1.11157 1.11143
  let found = 1
end
if process = 1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.502156 0.842159 1.17674 1.5074 1.84509 1.85076 0.373267 0.37264 0.708568 0.707812 1.04255 1.04218 1.37206 1.37158 1.69531 1.69494 0.038833 0.0377944 0.383148 0.383357 0.717731 0.718296 1.05194 1.05227 1.37738 1.37748
  let found = 1
end
if process = 1 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.478274 0.757365 1.01682 1.27233 1.49586 1.49539 0.354255 0.345106 0.642025 0.632966 0.906203 0.89768 1.16659 1.15791 1.42021 1.41152 0.0375627 0.0369295 0.333335 0.333446 0.596778 0.59732 0.860795 0.861195 1.11186 1.11193
  let found = 1
end
if process = 1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-06) < 1e-12
  compose start values 0.479082 0.805341 1.14844 1.44132 1.75975 1.15316 0.367699 0.363847 0.684706 0.68222 1.00739 1.00505 1.3322 1.3315 1.66443 1.66388 0.0410439 0.040883 0.376689 0.377971 0.696017 0.697047 1.01813 1.01918 1.33987 1.34053
  let found = 1
end
if process = 1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.467047 0.76151 1.0364 1.32601 1.6433 1.03785 0.357645 0.345991 0.645946 0.635351 0.922862 0.913044 1.21629 1.21543 1.5475 1.54695 0.0408608 0.0406187 0.348391 0.349363 0.624661 0.62553 0.900372 0.901087 1.22395 1.22461
  let found = 1
end
if process = 1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-06) < 1e-12
  compose start values 0.479067 0.804973 1.1206 1.46898 1.75667 1.47617 0.3677 0.363836 0.684675 0.682197 1.00698 1.00512 1.33109 1.32886 1.65929 1.65887 0.0409837 0.0408884 0.376645 0.377948 0.694476 0.695475 1.01809 1.01896 1.3373 1.33814
  let found = 1
end
if process = 1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.466999 0.761169 1.03259 1.30878 1.59213 1.31142 0.357579 0.345939 0.645763 0.635181 0.922573 0.912684 1.19896 1.18921 1.49551 1.49499 0.0408723 0.0406273 0.348291 0.349245 0.624308 0.625102 0.901138 0.901753 1.1714 1.1717
  let found = 1
end
if process = 1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.479054 0.804943 1.12096 1.43977 1.78 1.79701 0.367678 0.36382 0.684634 0.68216 1.00693 1.00506 1.3306 1.32888 1.65551 1.65359 0.0409844 0.0408889 0.376626 0.377926 0.694458 0.695452 1.0165 1.01734 1.33664 1.33719
  let found = 1
end
if process = 1 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.466947 0.760985 1.03284 1.3048 1.563 1.56992 0.357504 0.345881 0.645578 0.63499 0.922245 0.912358 1.19843 1.18867 1.47334 1.46376 0.0408393 0.0406565 0.348191 0.349131 0.624095 0.624881 0.900647 0.901244 1.17127 1.17147
  let found = 1
end
if process = 1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-06) < 1e-12
  compose start values 0.460891 0.759941 1.05816 1.33479 1.5968 1.06478 0.35848 0.343177 0.641019 0.631537 0.934744 0.927044 1.23158 1.22581 1.53586 1.53107 0.0497642 0.0495273 0.36262 0.365966 0.650686 0.653179 0.94385 0.946395 1.23707 1.2394
  let found = 1
end
if process = 1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.452668 0.730898 0.984773 1.25663 1.51664 0.985324 0.352777 0.330767 0.616075 0.599025 0.878268 0.863522 1.15232 1.1458 1.45512 1.45028 0.0494819 0.0491601 0.343182 0.346065 0.601728 0.603789 0.864003 0.86585 1.15754 1.15988
  let found = 1
end
if process = 1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-06) < 1e-12
  compose start values 0.460892 0.759816 1.04454 1.35057 1.59418 1.36099 0.358482 0.343179 0.641015 0.631525 0.934537 0.927144 1.23153 1.2242 1.5318 1.52741 0.0497654 0.0495285 0.362611 0.36595 0.649801 0.652295 0.944636 0.947047 1.23476 1.23723
  let found = 1
end
if process = 1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.452639 0.730736 0.985421 1.24558 1.48236 1.24816 0.352738 0.330741 0.615971 0.598913 0.878198 0.863243 1.14286 1.12857 1.42019 1.41523 0.0494864 0.0491634 0.343126 0.34599 0.601685 0.603739 0.864714 0.866611 1.12264 1.12434
  let found = 1
end
if process = 1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.460881 0.759777 1.0448 1.33423 1.62973 1.65806 0.358469 0.343171 0.64097 0.631481 0.934471 0.927055 1.23114 1.22425 1.53161 1.5251 0.0497659 0.049528 0.362591 0.365923 0.649772 0.652252 0.943516 0.945928 1.23619 1.23837
  let found = 1
end
if process = 1 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.452607 0.730608 0.9856 1.24375 1.48644 1.50414 0.352699 0.330715 0.615839 0.598779 0.87797 0.862986 1.14253 1.12817 1.40931 1.39586 0.0494835 0.0491685 0.343056 0.345897 0.601532 0.603565 0.864346 0.866279 1.12378 1.12535
  let found = 1
end
if process = 0 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-06) < 1e-12
  compose start values 0.471223 0.80199 1.1629 1.44943 1.77368 1.16781 0.372035 0.368287 0.694028 0.691567 1.02241 1.01964 1.35116 1.3504 1.68661 1.68592 0.0395225 0.0393717 0.3809 0.382532 0.70607 0.707346 1.03409 1.03563 1.35854 1.35945
  let found = 1
end
if process = 0 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.460238 0.764935 1.06775 1.35133 1.6753 1.07006 0.362272 0.35076 0.659393 0.648873 0.948521 0.938426 1.25314 1.25236 1.5879 1.58722 0.0392562 0.0389835 0.35598 0.357231 0.645369 0.646389 0.933777 0.93465 1.26058 1.26146
  let found = 1
end
if process = 0 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-06) < 1e-12
  compose start values 0.471228 0.801525 1.1231 1.4879 1.77208 1.49527 0.37201 0.368284 0.694001 0.691531 1.02174 1.01981 1.35028 1.34765 1.68259 1.68207 0.0396006 0.0393761 0.380876 0.382472 0.703946 0.705169 1.03341 1.03453 1.35764 1.35899
  let found = 1
end
if process = 0 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.460192 0.76443 1.04896 1.35119 1.63151 1.35487 0.362193 0.350703 0.659196 0.64868 0.948003 0.938093 1.23529 1.22528 1.54321 1.54263 0.0392649 0.0389924 0.355872 0.357092 0.644227 0.645178 0.933681 0.934469 1.21558 1.21621
  let found = 1
end
if process = 0 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.471213 0.8015 1.12341 1.44758 1.8012 1.81898 0.371994 0.368247 0.693946 0.691501 1.02169 1.01975 1.34959 1.34779 1.67743 1.67522 0.0395246 0.0394521 0.380833 0.382475 0.703924 0.705148 1.03131 1.03238 1.35613 1.35695
  let found = 1
end
if process = 0 & celsius = -20 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.460165 0.764248 1.04917 1.33311 1.61434 1.62323 0.362101 0.350644 0.658996 0.648475 0.947653 0.937755 1.23459 1.22474 1.51844 1.5087 0.0393318 0.0390619 0.355781 0.356963 0.644019 0.644952 0.932504 0.933226 1.21444 1.21485
  let found = 1
end
if process = 0 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-06) < 1e-12
  compose start values 0.456986 0.764247 1.08528 1.35897 1.63956 1.09373 0.365194 0.352128 0.657792 0.649703 0.962403 0.955119 1.26798 1.26336 1.58296 1.57858 0.0466159 0.046396 0.370205 0.374132 0.668759 0.671571 0.971993 0.975118 1.27415 1.2768
  let found = 1
end
if process = 0 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.448888 0.73747 1.01793 1.28818 1.56708 1.02219 0.359547 0.339692 0.634647 0.618985 0.910314 0.896195 1.19628 1.19121 1.50996 1.50558 0.0462511 0.0459484 0.352202 0.355593 0.624402 0.62676 0.899568 0.901877 1.2023 1.20497
  let found = 1
end
if process = 0 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-06) < 1e-12
  compose start values 0.456984 0.764046 1.059 1.38781 1.63804 1.4003 0.36519 0.352128 0.657777 0.649681 0.961874 0.9554 1.26953 1.26251 1.57901 1.5753 0.046617 0.0463971 0.37019 0.374108 0.667109 0.669911 0.97293 0.975691 1.27384 1.27694
  let found = 1
end
if process = 0 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.448855 0.737213 1.00502 1.29119 1.53623 1.29817 0.3595 0.339661 0.634527 0.618857 0.909971 0.896035 1.1878 1.17401 1.47755 1.47354 0.0462579 0.0459544 0.352137 0.355504 0.623517 0.625858 0.900259 0.902444 1.17169 1.17388
  let found = 1
end
if process = 0 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.456963 0.763988 1.05917 1.35892 1.67814 1.70763 0.365151 0.352102 0.657703 0.649615 0.961769 0.955281 1.2688 1.26272 1.57979 1.5735 0.0466279 0.0464038 0.37016 0.37407 0.667055 0.669845 0.971051 0.973811 1.27478 1.27734
  let found = 1
end
if process = 0 & celsius = 27 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.448809 0.737062 1.0051 1.27617 1.54704 1.56675 0.359423 0.339619 0.634358 0.618695 0.909691 0.895734 1.18717 1.17368 1.4668 1.45372 0.0462767 0.0459568 0.352061 0.355397 0.623352 0.625645 0.899106 0.901254 1.17225 1.17411
  let found = 1
end
if process = 0 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-06) < 1e-12
  compose start values 0.444325 0.716655 0.981069 1.24242 1.44953 0.984286 0.35487 0.31936 0.604356 0.581152 0.872033 0.853725 1.14359 1.12703 1.41978 1.4066 0.0598507 0.0595704 0.347794 0.354838 0.60906 0.61451 0.877553 0.88315 1.14349 1.14915
  let found = 1
end
if process = 0 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 3 & abs(iout - 1e-05) < 1e-12
  compose start values 0.438024 0.695518 0.930584 1.187 1.39248 0.927316 0.351237 0.310131 0.587325 0.55681 0.832831 0.807565 1.08756 1.06967 1.3624 1.34913 0.0595333 0.0591494 0.333704 0.34012 0.573994 0.578775 0.8213 0.826027 1.08694 1.09261
  let found = 1
end
if process = 0 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-06) < 1e-12
  compose start values 0.44433 0.716616 0.977061 1.24819 1.44731 1.25499 0.35488 0.319367 0.604364 0.581147 0.872043 0.853679 1.14289 1.12552 1.41708 1.40411 0.0598522 0.0595716 0.347794 0.354833 0.608773 0.61424 0.878063 0.883626 1.14103 1.14668
  let found = 1
end
if process = 0 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 4 & abs(iout - 1e-05) < 1e-12
  compose start values 0.438005 0.695426 0.934746 1.17615 1.36857 1.1749 0.351212 0.310119 0.587254 0.556724 0.832961 0.807247 1.08143 1.05734 1.33863 1.32459 0.0595387 0.0591539 0.333669 0.34007 0.57424 0.579039 0.82143 0.826248 1.06252 1.06721
  let found = 1
end
if process = 0 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-06) < 1e-12
  compose start values 0.444343 0.716592 0.977235 1.24168 1.49353 1.52784 0.354907 0.319381 0.604352 0.581114 0.872004 0.853599 1.14272 1.12546 1.41701 1.40143 0.059857 0.0595795 0.347781 0.354817 0.60874 0.614197 0.877502 0.883086 1.14361 1.14912
  let found = 1
end
if process = 0 & celsius = 85 & abs(vteg - 0.2) < 1e-6 & tap = 5 & abs(iout - 1e-05) < 1e-12
  compose start values 0.438001 0.695343 0.934834 1.17774 1.39428 1.42027 0.351213 0.310134 0.587172 0.556635 0.832799 0.807046 1.08132 1.05696 1.33247 1.31041 0.0595544 0.0591554 0.333626 0.340042 0.574122 0.578909 0.821349 0.826215 1.06452 1.06918
  let found = 1
end

# Block parameters without the OTA2 offset
corner = "tt"
temp_c = 27

[ota1]
offset_v = -2.76954e-11
gain_rest_db = 80.3352
curve_output_v = [-1.7998, -1.7898, -1.7798, -1.7698, -1.75981, -1.74981, -1.73981, -1.72981, -1.71981, -1.70981, -1.69982, -1.68982, -1.67982, -1.66982, -1.65982, -1.64982, -1.63983, -1.62983, -1.61983, -1.60983, -1.59983, -1.58983, -1.57983, -1.56983, -1.55984, -1.54984, -1.53984, -1.52984, -1.51984, -1.50984, -1.49984, -1.48985, -1.47985, -1.46985, -1.45985, -1.44985, -1.43985, -1.42985, -1.41985, -1.40986, -1.39986, -1.38986, -1.37986, -1.36986, -1.35986, -1.34986, -1.33986, -1.32987, -1.31987, -1.30987, -1.29987, -1.28987, -1.27987, -1.26987, -1.25987, -1.24987, -1.23988, -1.22988, -1.21988, -1.20988, -1.19988, -1.18988, -1.17988, -1.16988, -1.15988, -1.14989, -1.13989, -1.12989, -1.11989, -1.10989, -1.09989, -1.08989, -1.07989, -1.06989, -1.0599, -1.0499, -1.0399, -1.0299, -1.0199, -1.0099, -0.999901, -0.989902, -0.979903, -0.969904, -0.959906, -0.949907, -0.939908, -0.929909, -0.91991, -0.909911, -0.899912, -0.889913, -0.879914, -0.869915, -0.859916, -0.849917, -0.839918, -0.829919, -0.81992, -0.809921, -0.799922, -0.789923, -0.779924, -0.769925, -0.759926, -0.749927, -0.739928, -0.729929, -0.71993, -0.709931, -0.699932, -0.689933, -0.679934, -0.669935, -0.659936, -0.649937, -0.639938, -0.629939, -0.61994, -0.609941, -0.599942, -0.589943, -0.579944, -0.569945, -0.559946, -0.549947, -0.539948, -0.529949, -0.51995, -0.509951, -0.499952, -0.489953, -0.479954, -0.469955, -0.459956, -0.449957, -0.439957, -0.429958, -0.419959, -0.40996, -0.399961, -0.389962, -0.379963, -0.369964, -0.359965, -0.349966, -0.339967, -0.329968, -0.319969, -0.30997, -0.299971, -0.289972, -0.279973, -0.269974, -0.259975, -0.249976, -0.239977, -0.229978, -0.219979, -0.20998, -0.199981, -0.189982, -0.179983, -0.169984, -0.159985, -0.149986, -0.139987, -0.129987, -0.119988, -0.109989, -0.0999904, -0.0899913, -0.0799923, -0.0699933, -0.0599942, -0.0499952, -0.0399962, -0.0299971, -0.0199981, -0.00999904, -5.06262e-14, 0.00999904, 0.0199981, 0.0299971, 0.0399962, 0.0499952, 0.0599942, 0.0699933, 0.0799923, 0.0899913, 0.0999904, 0.109989, 0.119988, 0.129987, 0.139987, 0.149986, 0.159985, 0.169984, 0.179983, 0.189982, 0.199981, 0.20998, 0.219979, 0.229978, 0.239977, 0.249976, 0.259975, 0.269974, 0.279973, 0.289972, 0.299971, 0.30997, 0.319969, 0.329968, 0.339967, 0.349966, 0.359965, 0.369964, 0.379963, 0.389962, 0.399961, 0.40996, 0.419959, 0.429958, 0.439957, 0.449957, 0.459956, 0.469955, 0.479954, 0.489953, 0.499952, 0.509951, 0.51995, 0.529949, 0.539948, 0.549947, 0.559946, 0.569945, 0.579944, 0.589943, 0.599942, 0.609941, 0.61994, 0.629939, 0.639938, 0.649937, 0.659936, 0.669935, 0.679934, 0.689933, 0.699932, 0.709931, 0.71993, 0.729929, 0.739928, 0.749927, 0.759926, 0.769925, 0.779924, 0.789923, 0.799922, 0.809921, 0.81992, 0.829919, 0.839918, 0.849917, 0.859916, 0.869915, 0.879914, 0.889913, 0.899912, 0.909911, 0.91991, 0.929909, 0.939908, 0.949907, 0.959906, 0.969904, 0.979903, 0.989902, 0.999901, 1.0099, 1.0199, 1.0299, 1.0399, 1.0499, 1.0599, 1.06989, 1.07989, 1.08989, 1.09989, 1.10989, 1.11989, 1.12989, 1.13989, 1.14989, 1.15988, 1.16988, 1.17988, 1.18988, 1.19988, 1.20988, 1.21988, 1.22988, 1.23988, 1.24987, 1.25987, 1.26987, 1.27987, 1.28987, 1.29987, 1.30987, 1.31987, 1.32987, 1.33986, 1.34986, 1.35986, 1.36986, 1.37986, 1.38986, 1.39986, 1.40986, 1.41985, 1.42985, 1.43985, 1.44985, 1.45985, 1.46985, 1.47985, 1.48985, 1.49984, 1.50984, 1.51984, 1.52984, 1.53984, 1.54984, 1.55984, 1.56983, 1.57983, 1.58983, 1.59983, 1.60983, 1.61983, 1.62983, 1.63983, 1.64982, 1.65982, 1.66982, 1.67982, 1.68982, 1.69982, 1.70981, 1.71981, 1.72981, 1.73981, 1.74981, 1.75981, 1.7698, 1.7798, 1.7898, 1.7998]
curve_input_v = [-0.000201623, -0.000199715, -0.000197849, -0.000196024, -0.000194236, -0.000192483, -0.000190762, -0.000189073, -0.000187411, -0.000185777, -0.000184168, -0.000182582, -0.000181019, -0.000179478, -0.000177957, -0.000176455, -0.000174971, -0.000173504, -0.000172055, -0.00017062, -0.000169201, -0.000167797, -0.000166406, -0.000165029, -0.000163664, -0.000162311, -0.00016097, -0.00015964, -0.000158321, -0.000157013, -0.000155714, -0.000154425, -0.000153146, -0.000151875, -0.000150614, -0.00014936, -0.000148115, -0.000146877, -0.000145648, -0.000144425, -0.00014321, -0.000142002, -0.0001408, -0.000139605, -0.000138416, -0.000137234, -0.000136057, -0.000134886, -0.00013372, -0.000132561, -0.000131406, -0.000130256, -0.000129112, -0.000127972, -0.000126837, -0.000125707, -0.000124581, -0.000123459, -0.000122342, -0.000121229, -0.000120119, -0.000119014, -0.000117913, -0.000116815, -0.00011572, -0.00011463, -0.000113542, -0.000112459, -0.000111378, -0.0001103, -0.000109226, -0.000108154, -0.000107086, -0.00010602, -0.000104958, -0.000103897, -0.00010284, -0.000101785, -0.000100733, -9.96829e-05, -9.86354e-05, -9.75903e-05, -9.65476e-05, -9.5507e-05, -9.44686e-05, -9.34322e-05, -9.2398e-05, -9.13658e-05, -9.03357e-05, -8.93074e-05, -8.82811e-05, -8.72565e-05, -8.62338e-05, -8.52128e-05, -8.41935e-05, -8.31759e-05, -8.216e-05, -8.11456e-05, -8.01328e-05, -7.91216e-05, -7.81118e-05, -7.71034e-05, -7.60965e-05, -7.50911e-05, -7.40867e-05, -7.30838e-05, -7.20823e-05, -7.10819e-05, -7.00829e-05, -6.9085e-05, -6.80883e-05, -6.70928e-05, -6.60983e-05, -6.51049e-05, -6.41126e-05, -6.31213e-05, -6.21311e-05, -6.11417e-05, -6.01535e-05, -5.91662e-05, -5.81797e-05, -5.71942e-05, -5.62094e-05, -5.52256e-05, -5.42426e-05, -5.32604e-05, -5.2279e-05, -5.12985e-05, -5.03187e-05, -4.93394e-05, -4.8361e-05, -4.73833e-05, -4.64062e-05, -4.54298e-05, -4.44541e-05, -4.3479e-05, -4.25044e-05, -4.15305e-05, -4.05571e-05, -3.95843e-05, -3.8612e-05, -3.76402e-05, -3.6669e-05, -3.56982e-05, -3.47281e-05, -3.37582e-05, -3.27889e-05, -3.18199e-05, -3.08515e-05, -2.98833e-05, -2.89156e-05, -2.79483e-05, -2.69813e-05, -2.60147e-05, -2.50484e-05, -2.40824e-05, -2.31167e-05, -2.21514e-05, -2.11863e-05, -2.02214e-05, -1.92568e-05, -1.82925e-05, -1.73284e-05, -1.63646e-05, -1.54008e-05, -1.44374e-05, -1.3474e-05, -1.25109e-05, -1.15479e-05, -1.05851e-05, -9.62247e-06, -8.65986e-06, -7.69738e-06, -6.73501e-06, -5.77275e-06, -4.81058e-06, -3.8483e-06, -2.88616e-06, -1.9241e-06, -9.62053e-07, -4.87097e-18, 9.62051e-07, 1.9241e-06, 2.88621e-06, 3.8484e-06, 4.81054e-06, 5.77271e-06, 6.73495e-06, 7.69729e-06, 8.65988e-06, 9.62237e-06, 1.05851e-05, 1.15479e-05, 1.2511e-05, 1.34741e-05, 1.44373e-05, 1.54009e-05, 1.63646e-05, 1.73285e-05, 1.82926e-05, 1.92568e-05, 2.02214e-05, 2.11863e-05, 2.21514e-05, 2.31167e-05, 2.40824e-05, 2.50484e-05, 2.60147e-05, 2.69812e-05, 2.79483e-05, 2.89156e-05, 2.98834e-05, 3.08514e-05, 3.18199e-05, 3.27888e-05, 3.37582e-05, 3.47281e-05, 3.56982e-05, 3.6669e-05, 3.76402e-05, 3.8612e-05, 3.95843e-05, 4.05572e-05, 4.15305e-05, 4.25044e-05, 4.34789e-05, 4.44541e-05, 4.54298e-05, 4.64062e-05, 4.73833e-05, 4.8361e-05, 4.93395e-05, 5.03186e-05, 5.12984e-05, 5.22791e-05, 5.32605e-05, 5.42426e-05, 5.52256e-05, 5.62095e-05, 5.71941e-05, 5.81797e-05, 5.91661e-05, 6.01535e-05, 6.11418e-05, 6.21311e-05, 6.31214e-05, 6.41127e-05, 6.51049e-05, 6.60982e-05, 6.70927e-05, 6.80883e-05, 6.9085e-05, 7.00829e-05, 7.1082e-05, 7.20824e-05, 7.30839e-05, 7.40867e-05, 7.5091e-05, 7.60965e-05, 7.71035e-05, 7.81118e-05, 7.91216e-05, 8.01328e-05, 8.11456e-05, 8.216e-05, 8.31759e-05, 8.41935e-05, 8.52127e-05, 8.62338e-05, 8.72565e-05, 8.82811e-05, 8.93074e-05, 9.03357e-05, 9.13658e-05, 9.2398e-05, 9.34322e-05, 9.44686e-05, 9.55069e-05, 9.65476e-05, 9.75903e-05, 9.86354e-05, 9.96829e-05, 0.000100733, 0.000101785, 0.00010284, 0.000103897, 0.000104958, 0.00010602, 0.000107086, 0.000108154, 0.000109226, 0.0001103, 0.000111378, 0.000112459, 0.000113543, 0.00011463, 0.000115721, 0.000116815, 0.000117913, 0.000119014, 0.000120119, 0.000121228, 0.000122342, 0.000123459, 0.000124581, 0.000125707, 0.000126837, 0.000127972, 0.000129112, 0.000130256, 0.000131406, 0.000132561, 0.00013372, 0.000134886, 0.000136057, 0.000137234, 0.000138416, 0.000139605, 0.0001408, 0.000142002, 0.00014321, 0.000144426, 0.000145648, 0.000146877, 0.000148115, 0.00014936, 0.000150614, 0.000151875, 0.000153146, 0.000154425, 0.000155714, 0.000157013, 0.000158321, 0.00015964, 0.00016097, 0.000162311, 0.000163664, 0.000165029, 0.000166406, 0.000167797, 0.000169201, 0.00017062, 0.000172055, 0.000173504, 0.000174971, 0.000176455, 0.000177957, 0.000179478, 0.000181019, 0.000182582, 0.000184167, 0.000185777, 0.000187411, 0.000189073, 0.000190763, 0.000192483, 0.000194236, 0.000196024, 0.000197849, 0.000199715, 0.000201623]

[ota2]
gain_rest_db = 76.8282
curve_output_v = [-1.7997, -1.7897, -1.77971, -1.76971, -1.75971, -1.74971, -1.73972, -1.72972, -1.71972, -1.70972, -1.69973, -1.68973, -1.67973, -1.66973, -1.65973, -1.64974, -1.63974, -1.62974, -1.61974, -1.60975, -1.59975, -1.58975, -1.57975, -1.56975, -1.55976, -1.54976, -1.53976, -1.52976, -1.51976, -1.50977, -1.49977, -1.48977, -1.47977, -1.46977, -1.45978, -1.44978, -1.43978, -1.42978, -1.41978, -1.40978, -1.39979, -1.38979, -1.37979, -1.36979, -1.35979, -1.34979, -1.3398, -1.3298, -1.3198, -1.3098, -1.2998, -1.28981, -1.27981, -1.26981, -1.25981, -1.24981, -1.23981, -1.22982, -1.21982, -1.20982, -1.19982, -1.18982, -1.17982, -1.16983, -1.15983, -1.14983, -1.13983, -1.12983, -1.11983, -1.10983, -1.09984, -1.08984, -1.07984, -1.06984, -1.05984, -1.04984, -1.03985, -1.02985, -1.01985, -1.00985, -0.999852, -0.989854, -0.979856, -0.969857, -0.959859, -0.94986, -0.939862, -0.929863, -0.919865, -0.909866, -0.899868, -0.889869, -0.879871, -0.869872, -0.859874, -0.849875, -0.839877, -0.829879, -0.81988, -0.809882, -0.799883, -0.789885, -0.779886, -0.769888, -0.759889, -0.749891, -0.739892, -0.729894, -0.719895, -0.709897, -0.699898, -0.6899, -0.679901, -0.669903, -0.659904, -0.649905, -0.639907, -0.629908, -0.61991, -0.609911, -0.599913, -0.589914, -0.579916, -0.569917, -0.559919, -0.54992, -0.539922, -0.529923, -0.519925, -0.509926, -0.499928, -0.489929, -0.479931, -0.469932, -0.459933, -0.449935, -0.439936, -0.429938, -0.419939, -0.409941, -0.399942, -0.389944, -0.379945, -0.369947, -0.359948, -0.349949, -0.339951, -0.329952, -0.319954, -0.309955, -0.299957, -0.289958, -0.27996, -0.269961, -0.259962, -0.249964, -0.239965, -0.229967, -0.219968, -0.20997, -0.199971, -0.189973, -0.179974, -0.169975, -0.159977, -0.149978, -0.13998, -0.129981, -0.119983, -0.109984, -0.0999856, -0.089987, -0.0799885, -0.0699899, -0.0599914, -0.0499928, -0.0399942, -0.0299957, -0.0199971, -0.00999856, 1.63496e-11, 0.00999856, 0.0199971, 0.0299957, 0.0399942, 0.0499928, 0.0599914, 0.0699899, 0.0799885, 0.089987, 0.0999856, 0.109984, 0.119983, 0.129981, 0.13998, 0.149978, 0.159977, 0.169975, 0.179974, 0.189973, 0.199971, 0.20997, 0.219968, 0.229967, 0.239965, 0.249964, 0.259962, 0.269961, 0.27996, 0.289958, 0.299957, 0.309955, 0.319954, 0.329952, 0.339951, 0.349949, 0.359948, 0.369947, 0.379945, 0.389944, 0.399942, 0.409941, 0.419939, 0.429938, 0.439936, 0.449935, 0.459933, 0.469932, 0.479931, 0.489929, 0.499928, 0.509926, 0.519925, 0.529923, 0.539922, 0.54992, 0.559919, 0.569917, 0.579916, 0.589914, 0.599913, 0.609911, 0.61991, 0.629908, 0.639907, 0.649905, 0.659904, 0.669903, 0.679901, 0.6899, 0.699898, 0.709897, 0.719895, 0.729894, 0.739892, 0.749891, 0.759889, 0.769888, 0.779886, 0.789885, 0.799883, 0.809882, 0.81988, 0.829879, 0.839877, 0.849875, 0.859874, 0.869872, 0.879871, 0.889869, 0.899868, 0.909866, 0.919865, 0.929863, 0.939862, 0.94986, 0.959859, 0.969857, 0.979856, 0.989854, 0.999852, 1.00985, 1.01985, 1.02985, 1.03985, 1.04984, 1.05984, 1.06984, 1.07984, 1.08984, 1.09984, 1.10983, 1.11983, 1.12983, 1.13983, 1.14983, 1.15983, 1.16983, 1.17982, 1.18982, 1.19982, 1.20982, 1.21982, 1.22982, 1.23981, 1.24981, 1.25981, 1.26981, 1.27981, 1.28981, 1.2998, 1.3098, 1.3198, 1.3298, 1.3398, 1.34979, 1.35979, 1.36979, 1.37979, 1.38979, 1.39979, 1.40978, 1.41978, 1.42978, 1.43978, 1.44978, 1.45978, 1.46977, 1.47977, 1.48977, 1.49977, 1.50977, 1.51976, 1.52976, 1.53976, 1.54976, 1.55976, 1.56975, 1.57975, 1.58975, 1.59975, 1.60975, 1.61974, 1.62974, 1.63974, 1.64974, 1.65973, 1.66973, 1.67973, 1.68973, 1.69973, 1.70972, 1.71972, 1.72972, 1.73972, 1.74971, 1.75971, 1.76971, 1.77971, 1.7897, 1.7997]
curve_input_v = [-0.000299788, -0.000296991, -0.000294258, -0.000291583, -0.000288963, -0.000286394, -0.000283873, -0.000281396, -0.00027896, -0.000276564, -0.000274204, -0.000271879, -0.000269586, -0.000267325, -0.000265092, -0.000262887, -0.000260708, -0.000258554, -0.000256424, -0.000254316, -0.00025223, -0.000250165, -0.000248119, -0.000246092, -0.000244083, -0.000242091, -0.000240116, -0.000238157, -0.000236213, -0.000234283, -0.000232368, -0.000230467, -0.000228578, -0.000226702, -0.000224839, -0.000222987, -0.000221147, -0.000219318, -0.000217499, -0.000215691, -0.000213893, -0.000212104, -0.000210325, -0.000208555, -0.000206794, -0.000205041, -0.000203296, -0.00020156, -0.000199831, -0.00019811, -0.000196397, -0.00019469, -0.000192991, -0.000191298, -0.000189612, -0.000187932, -0.000186258, -0.000184591, -0.000182929, -0.000181273, -0.000179623, -0.000177978, -0.000176339, -0.000174704, -0.000173075, -0.000171451, -0.000169831, -0.000168216, -0.000166606, -0.000165, -0.000163399, -0.000161801, -0.000160208, -0.000158619, -0.000157033, -0.000155452, -0.000153874, -0.0001523, -0.00015073, -0.000149163, -0.000147599, -0.000146039, -0.000144481, -0.000142927, -0.000141377, -0.000139829, -0.000138284, -0.000136742, -0.000135203, -0.000133666, -0.000132132, -0.000130601, -0.000129073, -0.000127546, -0.000126023, -0.000124501, -0.000122983, -0.000121466, -0.000119951, -0.000118439, -0.000116929, -0.000115421, -0.000113915, -0.000112411, -0.000110909, -0.000109409, -0.00010791, -0.000106414, -0.000104919, -0.000103426, -0.000101935, -0.000100445, -9.89571e-05, -9.74706e-05, -9.59856e-05, -9.45022e-05, -9.30202e-05, -9.15398e-05, -9.00606e-05, -8.85829e-05, -8.71065e-05, -8.56314e-05, -8.41575e-05, -8.26849e-05, -8.12136e-05, -7.97434e-05, -7.82743e-05, -7.68064e-05, -7.53396e-05, -7.38739e-05, -7.24092e-05, -7.09455e-05, -6.94828e-05, -6.80211e-05, -6.65604e-05, -6.51005e-05, -6.36415e-05, -6.21834e-05, -6.07261e-05, -5.92697e-05, -5.7814e-05, -5.63592e-05, -5.4905e-05, -5.34516e-05, -5.19989e-05, -5.05469e-05, -4.90955e-05, -4.76448e-05, -4.61947e-05, -4.47452e-05, -4.32962e-05, -4.18478e-05, -4.04e-05, -3.89527e-05, -3.75058e-05, -3.60595e-05, -3.46136e-05, -3.31681e-05, -3.17231e-05, -3.02784e-05, -2.88342e-05, -2.73903e-05, -2.59467e-05, -2.45034e-05, -2.30605e-05, -2.16178e-05, -2.01754e-05, -1.87333e-05, -1.72914e-05, -1.58497e-05, -1.44082e-05, -1.29669e-05, -1.15257e-05, -1.00847e-05, -8.64379e-06, -7.203e-06, -5.76228e-06, -4.32164e-06, -2.88105e-06, -1.44052e-06, 2.35554e-15, 1.44055e-06, 2.88108e-06, 4.32167e-06, 5.76232e-06, 7.20302e-06, 8.64383e-06, 1.00847e-05, 1.15257e-05, 1.29669e-05, 1.44082e-05, 1.58497e-05, 1.72914e-05, 1.87333e-05, 2.01754e-05, 2.16178e-05, 2.30605e-05, 2.45034e-05, 2.59467e-05, 2.73903e-05, 2.88342e-05, 3.02784e-05, 3.17231e-05, 3.31682e-05, 3.46136e-05, 3.60595e-05, 3.75059e-05, 3.89527e-05, 4.04e-05, 4.18479e-05, 4.32962e-05, 4.47452e-05, 4.61947e-05, 4.76448e-05, 4.90955e-05, 5.05469e-05, 5.19989e-05, 5.34516e-05, 5.49051e-05, 5.63592e-05, 5.78141e-05, 5.92697e-05, 6.07262e-05, 6.21834e-05, 6.36416e-05, 6.51005e-05, 6.65604e-05, 6.80211e-05, 6.94829e-05, 7.09456e-05, 7.24092e-05, 7.38739e-05, 7.53396e-05, 7.68065e-05, 7.82744e-05, 7.97434e-05, 8.12136e-05, 8.2685e-05, 8.41576e-05, 8.56314e-05, 8.71065e-05, 8.85829e-05, 9.00606e-05, 9.15398e-05, 9.30203e-05, 9.45023e-05, 9.59857e-05, 9.74706e-05, 9.89571e-05, 0.000100445, 0.000101935, 0.000103426, 0.000104919, 0.000106414, 0.00010791, 0.000109409, 0.000110909, 0.000112411, 0.000113915, 0.000115421, 0.000116929, 0.000118439, 0.000119951, 0.000121466, 0.000122983, 0.000124501, 0.000126023, 0.000127546, 0.000129073, 0.000130601, 0.000132132, 0.000133666, 0.000135203, 0.000136742, 0.000138284, 0.000139829, 0.000141377, 0.000142927, 0.000144481, 0.000146039, 0.000147599, 0.000149163, 0.00015073, 0.0001523, 0.000153874, 0.000155452, 0.000157033, 0.000158619, 0.000160208, 0.000161801, 0.000163399, 0.000165, 0.000166606, 0.000168216, 0.000169831, 0.000171451, 0.000173075, 0.000174705, 0.000176339, 0.000177978, 0.000179623, 0.000181273, 0.000182929, 0.000184591, 0.000186258, 0.000187932, 0.000189612, 0.000191298, 0.000192991, 0.00019469, 0.000196397, 0.00019811, 0.000199831, 0.00020156, 0.000203296, 0.000205041, 0.000206794, 0.000208555, 0.000210325, 0.000212104, 0.000213893, 0.000215691, 0.000217499, 0.000219318, 0.000221147, 0.000222987, 0.000224839, 0.000226703, 0.000228578, 0.000230467, 0.000232368, 0.000234283, 0.000236213, 0.000238157, 0.000240116, 0.000242091, 0.000244083, 0.000246092, 0.000248119, 0.000250165, 0.00025223, 0.000254316, 0.000256424, 0.000258554, 0.000260708, 0.000262887, 0.000265092, 0.000267325, 0.000269586, 0.000271879, 0.000274204, 0.000276564, 0.00027896, 0.000281396, 0.000283873, 0.000286394, 0.000288963, 0.000291583, 0.000294258, 0.000296991, 0.000299788]

[comparator]
offset_v = 0.000302
hysteresis_v = 0.000648

[settling]
slew_v_per_s = 3.63693e+08
tau_s = 9.9234e-09

[noise]
sampling_cap_f = 1.00259e-12
white_v_rthz = 1.3083e-08
flicker_corner_hz = 24506.1

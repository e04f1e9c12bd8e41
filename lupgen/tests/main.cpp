#define BOOST_TEST_MODULE lupgen
#include <boost/test/unit_test.hpp>
